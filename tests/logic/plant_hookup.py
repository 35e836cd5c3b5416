"""Model plant around the logic, one reference cycle a call."""
import math
from dataclasses import dataclass

from model.plant import PERIOD, Characterizer, Dco, Divider, PhaseNoise, Tdc

MAX_EDGES = 15
WAKE_DELAY = 1e-12
HALF = PERIOD / 2
LOCK_STEPS = 2


@dataclass
class Outputs:
    band: int
    fine_code: int
    divide_ratio: int
    dither: int
    tap: int
    cal_omit: int
    int_reset: int
    locked: int
    fallback: int


def unpack(value):
    """Split the bench top's observed bus {locked, fallback, int_reset, cal_omit, tap, dither, ratio, fine, band}."""
    return Outputs(band=value & 0x1F, fine_code=(value >> 5) & 0x3FF, divide_ratio=(value >> 15) & 0x1F,
                   dither=(value >> 20) & 0x3, tap=(value >> 22) & 1, cal_omit=(value >> 23) & 1,
                   int_reset=(value >> 24) & 1, fallback=(value >> 25) & 1, locked=(value >> 26) & 1)


def plan(edges, half, now, toggle):
    """Bench top's edge plan {toggle, count, first level, first delay in ps, half period in fs} of periodic edges."""
    if not edges:
        return (toggle & 1) << 47
    if len(edges) > MAX_EDGES:
        raise RuntimeError(f"{len(edges)} divided edges in one reference cycle, the bench top takes {MAX_EDGES}")
    first = max(0, round((edges[0][0] - now) * 1e12))
    half_fs = round(half * 1e15)
    if not 0 <= first < 1 << 16 or not 0 < half_fs < 1 << 26:
        raise ValueError(f"divided edges at {first} ps and every {half_fs} fs do not fit the plan")
    return (toggle & 1) << 47 | len(edges) << 43 | (edges[0][1] & 1) << 42 | first << 26 | half_fs


@dataclass
class Cycle:
    """What the plant saw and did in one reference cycle."""
    index: int
    outputs: Outputs
    frequency: float
    lead: float
    code: int
    word_code: int
    rises: int
    chr_bit: int


class Plant:
    """DCO, divider, TDC and characterizer of the model.

    The DCO runs at the frequency of the band and code that the logic drives after each
    falling edge of ref_clk. The model's divider counts its cycles, and the bench places each
    divided rising edge where the divider's phase crosses a multiple of the ratio, with a duty
    of one half. The TDC word of each rising edge is the model's quantiser of the divided
    edge's lead.
    """

    def __init__(self, params, temperature, divider_phase=0.0, seed=1, noise_seed=None):
        self.params = params
        self.phase_noise = None if noise_seed is None else PhaseNoise.sized(params, noise_seed)
        self.dco = Dco(params, temperature)
        self.tdc = Tdc(params, temperature, seed=seed)
        if self.tdc.noise:
            raise ValueError("the plain TDC count takes no noise")
        self.characterizer = Characterizer(params, temperature, seed=seed)
        self.frequencies = {}
        self.scale = 1.0
        self.chr_stuck = None
        self.divider = None
        self.level = 0
        self.start_phase = divider_phase
        self.rise_times = []
        self.jump_pending = 0.0
        self.jump_toggle = 0
        self.toggle = 0
        self.index = 0

    def frequency(self, band, code):
        """Frequency of the DCO with the plant's scale, for whole codes."""
        key = (band, code)
        if key not in self.frequencies:
            self.frequencies[key] = self.dco.frequency(band, code)
        return self.frequencies[key] * self.scale

    def jump(self, seconds):
        """Delay the next rising edge of the reference by a time, once."""
        self.jump_pending = seconds

    def cycle(self, now, outputs):
        """Advance from the falling edge just before now to the next; return the stimulus and the cycle's record."""
        fall = now - WAKE_DELAY
        jump = self.jump_pending
        self.jump_pending = 0.0
        if jump:
            self.jump_toggle ^= 1
        rise = fall + HALF + jump
        end = rise + HALF
        # Run the model's divider through the period; it holds while the logic drives a ratio it cannot take
        ratio = outputs.divide_ratio
        frequency = self.frequency(outputs.band, outputs.fine_code)
        edges, rises = [], 0
        if 8 <= ratio <= 31:
            if self.divider is None:
                self.divider = Divider(ratio, phase=self.start_phase * ratio)
            elif ratio != self.divider.ratio:
                self.divider.set_ratio(ratio)
            start = self.divider.phase
            cycles = (end - fall) * frequency
            if self.phase_noise is not None:
                # Run the cycle at the mean rate of its noisy periods, so the divided edges carry the DCO's jitter
                cycles = self.phase_noise.cycles(frequency, cycles)
                frequency = cycles / (end - fall)
            passed = self.divider.advance(cycles)
            edges = self.edges(start, cycles, ratio, fall, frequency)
            rising = [time for time, up in edges if up]
            if len(rising) != passed:
                raise RuntimeError(f"{len(rising)} divided edges planned where the model's divider passed {passed}")
            rises = sum(rise - HALF <= time < rise + HALF for time in rising)
            self.rise_times += rising
        self.rise_times = self.rise_times[-8:]

        # Quantise the lead of the divided edge that the TDC line holds at the sampling moment
        lead = self.lead(rise, edges)
        code = self.word_code(lead, outputs.dither)
        judged = math.floor((lead - self.tdc.zero_skew) / self.tdc.step + 0.5)

        # Step the characterizer with the outputs driven since the last rising edge
        chr_bit = self.characterizer.step(outputs.tap, outputs.cal_omit, outputs.int_reset)
        if self.chr_stuck is not None:
            chr_bit = self.chr_stuck

        self.toggle ^= 1
        edge_plan = plan(edges, ratio / 2 / frequency, now, self.toggle)
        jump_request = (self.jump_toggle << 16 | round(jump * 1e12)) if jump else None
        record = Cycle(self.index, outputs, frequency, lead, judged, code, rises, chr_bit)
        self.index += 1
        return ((1 << code) - 1, chr_bit, edge_plan, jump_request), record

    def edges(self, start, cycles, ratio, fall, frequency):
        """Rising edges where the divider's phase crosses a multiple of the ratio, falling edges half a ratio later."""
        edges = []
        first = math.floor(start / ratio)
        for multiple in range(first, first + math.ceil(cycles / ratio) + 2):
            for phase, level in ((multiple * ratio, 1), ((multiple + 0.5) * ratio, 0)):
                if start < phase <= start + cycles:
                    edges.append((fall + (phase - start) / frequency, level))
        self.level = edges[-1][1] if edges else self.level_after(start + cycles, ratio)
        return edges

    def level_after(self, phase, ratio):
        return int(phase - math.floor(phase / ratio) * ratio < ratio / 2)

    def word_code(self, lead, dither):
        """The model TDC's count of ones, in plain arithmetic because numpy costs a quarter of the plant's time here."""
        position = (lead - self.tdc.zero_skew) / self.tdc.step + self.tdc.shifts[dither]
        return min(max(math.floor(position + 0.5) + 16, 0), 32)

    def lead(self, rise, edges):
        """Lead of the divided edge at the TDC: the last rising edge while div is high, else the next one."""
        sample = rise + (16 + 1) * self.tdc.step
        level, last = self.level_at(sample, edges)
        if level:
            return rise - last
        later = [time for time, up in edges if up and time > sample]
        return rise - later[0] if later else -PERIOD

    def level_at(self, moment, edges):
        """Level of div at a moment and its last rising edge; a div high since the start counts as a period early."""
        level, last = None, None
        for time, up in edges:
            if time > moment:
                break
            level = up
            if up:
                last = time
        if level is None:
            level = self.level_before(edges)
        if last is None:
            earlier = [time for time in self.rise_times if time <= moment]
            last = earlier[-1] if earlier else moment - PERIOD
        return level, last

    def level_before(self, edges):
        """Level of div at the start of the cycle, from the first edge's direction or the level at its end."""
        if edges:
            return 1 - edges[0][1]
        return self.level

    def in_lock(self, record):
        return record.rises == 1 and abs(record.code) <= LOCK_STEPS
