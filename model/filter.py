"""Loop filter arithmetic, bit for bit."""
from dataclasses import dataclass

FRACTION = 20
CODE_FRACTION = 12
DROP = FRACTION - CODE_FRACTION
CODE_MAX = (1024 << FRACTION) - 1
HALF = 1 << (CODE_FRACTION - 1)
RESIDUE_MASK = (1 << CODE_FRACTION) - 1
SCALE_MAX = (1 << 24) - 1
DIRECT_MAX = (1 << 16) - 1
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


def direct_scale(prop_scale, int_scale):
    """Proportional scale raised by the integral one, rounded to 2^-12 code a quarter step and saturating."""
    return min((prop_scale + int_scale + (1 << (DROP - 1))) >> DROP, DIRECT_MAX)


def edge_position(word):
    """Ones below the thermometer's edge: the highest one after a majority of three, ones below bit 0."""
    # Take a clean thermometer's count of ones, which the majority leaves as it is
    if word & (word + 1) == 0:
        return word.bit_length()
    bits = [(word >> k) & 1 for k in range(WORD_BITS)]
    padded = [1] + bits + [0]
    filtered = [int(padded[k] + padded[k + 1] + padded[k + 2] >= 2) for k in range(WORD_BITS)]
    return max((k + 1 for k in range(WORD_BITS) if filtered[k]), default=0)


def decode(word, dither):
    """Error in quarter steps from a thermometer word and the dither code that shifted it."""
    position = edge_position(word & ((1 << WORD_BITS) - 1))
    return 4 * (position - MID_CODE) - dither, position in (0, WORD_BITS)


def slip_error(error, saturated, moved):
    """Full-scale error with the slip's sign when a saturated word meets a count step of 0 or 2 to 4."""
    if saturated and moved % 8 == 0:
        return -FULL_SCALE_ERROR
    if saturated and 2 <= moved % 8 <= 4:
        return FULL_SCALE_ERROR
    return error


@dataclass
class Filter:
    """PI filter whose code takes the integrator before the current error, with first-order shaping of the fraction.

    The proportional coefficient is raised by the integral one, so that the code follows
    u[k] = I[k-1] - (K_p + K_i) g e[k] = I[k] - K_p g e[k] as before, away from the clamps.
    """
    prop_scale: int
    int_scale: int
    shaping: bool = True
    integrator: int = 512 << FRACTION
    code: int = 512
    residue: int = 0

    def __post_init__(self):
        self.direct_scale = direct_scale(self.prop_scale, self.int_scale)

    def preset(self, code):
        self.integrator = code << FRACTION
        self.code = code
        self.residue = 0

    def update(self, error):
        """Take one error in quarter steps; return the new fine code."""
        shaped = (self.integrator >> DROP) - error * self.direct_scale + (self.residue if self.shaping else HALF)
        self.integrator = min(max(self.integrator - error * self.int_scale, 0), CODE_MAX)

        # Saturate the code and drop the residue at either end
        if shaped < 0:
            self.code, self.residue = 0, 0
        elif shaped > (1024 << CODE_FRACTION) - 1:
            self.code, self.residue = 1023, 0
        else:
            self.code = shaped >> CODE_FRACTION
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
