"""Loop filter arithmetic, bit for bit."""
from dataclasses import dataclass

FRACTION = 20
CODE_MAX = (1024 << FRACTION) - 1
HALF = 1 << (FRACTION - 1)
RESIDUE_MASK = (1 << FRACTION) - 1
SCALE_MAX = (1 << 24) - 1
FULL_SCALE_ERROR = 64
MID_CODE = 16
WORD_BITS = 32

# Register defaults: gains in 2^-16, typical step ratio in 2^-20 of T_ref (40 ps)
PROP_GAIN = round(0.135 * 2**16)
INT_GAIN = round(0.008 * 2**16)
NORM_TYP = 2621


def wrap(value, bits):
    return value & ((1 << bits) - 1)


def scales(step_ratio, ratio, gain_inverse, prop_gain=PROP_GAIN, int_gain=INT_GAIN):
    """Proportional and integral scale in 2^-20 fine code a quarter step, as the registered pipeline forms them."""
    step_ui = wrap(step_ratio * ratio, 21)
    codes_per_step = wrap(step_ui * gain_inverse, 37)
    upper = codes_per_step >> 10

    # Convert 2^-32 codes a step to 2^-20 codes a quarter step, saturating
    def quarter_scale(product):
        product = wrap(product, 43)
        return SCALE_MAX if product >> 38 else wrap(product >> 14, 24)

    return quarter_scale(upper * prop_gain), quarter_scale(upper * int_gain)


def decode(word, dither):
    """Error in quarter steps from a thermometer word and the dither code that shifted it."""
    ones = bin(word & ((1 << WORD_BITS) - 1)).count("1")
    return 4 * (ones - MID_CODE) - dither, ones in (0, WORD_BITS)


def slip_error(error, saturated, moved):
    """Full-scale error with the slip's sign when a saturated word meets a count step of 0 or 2 to 4."""
    if saturated and moved % 8 == 0:
        return -FULL_SCALE_ERROR
    if saturated and 2 <= moved % 8 <= 4:
        return FULL_SCALE_ERROR
    return error


@dataclass
class Filter:
    """PI filter whose integrator includes the current error, with first-order shaping of the fraction."""
    prop_scale: int
    int_scale: int
    shaping: bool = True
    integrator: int = 512 << FRACTION
    code: int = 512
    residue: int = 0

    def preset(self, code):
        self.integrator = code << FRACTION
        self.code = code
        self.residue = 0

    def update(self, error):
        """Take one error in quarter steps; return the new fine code."""
        integrator = self.integrator - error * self.int_scale
        integrator = min(max(integrator, 0), CODE_MAX)
        output = integrator - error * self.prop_scale
        shaped = output + (self.residue if self.shaping else HALF)
        self.integrator = integrator

        # Saturate the code and drop the residue at either end
        if shaped < 0:
            self.code, self.residue = 0, 0
        elif shaped > CODE_MAX:
            self.code, self.residue = 1023, 0
        else:
            self.code = shaped >> FRACTION
            self.residue = shaped & RESIDUE_MASK if self.shaping else 0
        return self.code


class DitherSource:
    """15-bit LFSR (x^15 + x^14 + 1) stepped on every falling edge; dither = {lfsr[7], lfsr[0]}."""

    def __init__(self, enable=True, state=1):
        self.enable = enable
        self.state = state

    @property
    def code(self):
        if not self.enable:
            return 0
        return (((self.state >> 7) & 1) << 1) | (self.state & 1)

    def step(self):
        feedback = ((self.state >> 14) ^ (self.state >> 13)) & 1
        self.state = ((self.state << 1) | feedback) & 0x7FFF
