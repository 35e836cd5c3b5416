"""Start-up sequence: bias wait, band search, gain reading, preset and lock detection."""
from dataclasses import dataclass

import numpy as np

from model import filter as loop_filter
from model.loop import Loop, Normalisation
from model.plant import BANDS, FINE_MAX, PERIOD, Dco, Divider

SEARCH_RATIO = 8
MID_CODE = 512
GAIN_SPAN = 205
LOCK_QUARTERS = 8
UNIT_CYCLES = 8
COUNT_BITS = 10

# Inverse gain that the gain reader predicts the lock code with (MANUAL_NORM's reset value)
NOMINAL_GAIN = 13653

# Gain reader arithmetic: 64 x 410 x 2 U^2 over the weighted difference, and the gain target 2 N U^2
GAIN_NUMERATOR = 52480
QUOTIENT_MAX = 0xFFFF

# Gain reader timing in reference cycles. The reader starts two cycles after the band search's done, one after
# the sequencer takes the band. Its code register reaches the DCO 1.5 cycles later, through the sequencer and the
# filter's falling-edge register. A window's done follows W + 5 cycles after its code register, and the next code
# register one cycle after that. The serial blocks take 17 cycles from their start pulse to done, a saturated
# division one.
READER_START = 2
BAND_HANDOVER = 1
CODE_DELAY = 1.5
SAMPLE_DELAY = 1
WINDOW_DONE = 5
PRESET_ENTRY = 1
MULTIPLY_CYCLES = 17
DIVIDE_CYCLES = 17
SATURATED_DIVIDE_CYCLES = 1


@dataclass
class Windows:
    """Sequencer windows in reference cycles."""
    bias_wait: int = 32
    band: int = 32
    comparison: int = 128
    gain: int = 192
    lock_count: int = 32
    # Each band-search window waits four cycles after its band, code or ratio change and takes one to start
    dead: int = 5
    # The sequencer waits two cycles in PRESET and the filter three more for its new scales
    preset: int = 6


@dataclass
class Start:
    """Outcome of the band search and gain reading."""
    band: int
    preset_code: int
    gain_inverse: int
    cycles: int
    counts: dict


class Counter:
    """Divided-edge counts of the DCO at fixed codes, with the divider's phase carried between windows."""

    def __init__(self, dco, phase=0.0, phase_noise=None):
        self.dco = dco
        self.divider = Divider(SEARCH_RATIO, phase)
        self.cycles = 0
        self.phase_noise = phase_noise
        self.setting = (16, MID_CODE)

    def run(self, frequency, periods):
        cycles = frequency * PERIOD * periods
        if self.phase_noise is not None:
            cycles = self.phase_noise.cycles(frequency, cycles)
        self.divider.advance(cycles)

    def hold(self, band, code, periods):
        """Run at a band and code for a number of reference cycles."""
        self.setting = (band, code)
        self.run(float(self.dco.frequency(band, code)), periods)
        self.cycles += periods

    def count(self, band, code, window, dead):
        frequency = float(self.dco.frequency(band, code))
        self.setting = (band, code)
        self.run(frequency, dead)
        before = self.divider.edges
        self.run(frequency, window)
        self.cycles += dead + window
        return self.divider.edges - before

    def samples(self, band, code, window):
        """Synchronised counts of one gain window, from the instant at which its code acts on the DCO.

        The logic's window takes at rising edge k the count of falling edge k - 1.5, so its first
        sample holds the count one cycle after the code acts and the others follow one a cycle.
        The next code acts WINDOW_DONE + 1 cycles after the window's last sample.
        """
        self.hold(band, code, SAMPLE_DELAY)
        taken = [self.divider.edges % (1 << COUNT_BITS)]
        for _ in range(window - 1):
            self.hold(band, code, 1)
            taken.append(self.divider.edges % (1 << COUNT_BITS))
        self.hold(band, code, WINDOW_DONE + 1)
        return taken


def band_search(counter, ratio, windows):
    """Binary search over the band at mid-code, then a comparison with the neighbour across the target.

    A higher band is slower, so a bit stays set while the band still counts at least the target.
    Returns the band and its count in the comparison window; a target beyond the end band raises.
    """
    target = ratio * windows.band // SEARCH_RATIO
    result = 0
    for bit in reversed(range(5)):
        trial = result | (1 << bit)
        if counter.count(trial, MID_CODE, windows.band, windows.dead) >= target:
            result = trial

    # Compare with the neighbour on the target's far side
    target = ratio * windows.comparison // SEARCH_RATIO
    chosen = counter.count(result, MID_CODE, windows.comparison, windows.dead)
    band, count = result, chosen
    neighbour = result + 1 if chosen >= target else result - 1
    if 0 <= neighbour < BANDS:
        other = counter.count(neighbour, MID_CODE, windows.comparison, windows.dead)
        if abs(other - target) < abs(chosen - target):
            band, count = neighbour, other

    # Count an end band that misses at mid-code once more at the end code nearest the target
    too_fast, too_slow = band == BANDS - 1 and count > target, band == 0 and count < target
    if too_fast or too_slow:
        reach = counter.count(band, 0 if too_fast else FINE_MAX, windows.comparison, windows.dead)
        if (reach > target) if too_fast else (reach < target):
            raise RuntimeError(f"N = {ratio} lies beyond band {band} over its whole fine range")
    return band, count


def divide(dividend, divisor):
    """Quotient of the serial divider and its cycles from start to done, saturating when it needs more than 16 bits."""
    if dividend >> 16 >= divisor:
        return QUOTIENT_MAX, SATURATED_DIVIDE_CYCLES
    return dividend // divisor, DIVIDE_CYCLES


def predicted_code(band_count, ratio, compare_units, nominal_gain=NOMINAL_GAIN):
    """Lock code predicted from the comparison count with the nominal gain, and the gain reader's cycles to its first code."""
    offset = ratio * compare_units - band_count
    shift, cycles = divide(abs(offset) * nominal_gain, compare_units * 64)
    predicted = int(np.clip(MID_CODE + (shift if offset >= 0 else -shift), GAIN_SPAN, FINE_MAX - GAIN_SPAN))
    return predicted, MULTIPLY_CYCLES + 1 + cycles + 1


def weighted_count(samples):
    """Sum of the second half of a window's samples less the first half, as edge_window forms it.

    samples holds the window's first sample and one a cycle after it, W in all. Each sample enters
    as its distance from the first in the counter's 10 bits, so a count that wraps reads alike.
    """
    half = len(samples) // 2
    first = samples[0]
    total = 0
    for index, sample in enumerate(samples[1:], start=1):
        relative = (sample - first) % (1 << COUNT_BITS)
        total += relative if index >= half else -relative
    return total


def gain_arithmetic(low_weighted, high_weighted, predicted, ratio, gain_units, nominal_gain=NOMINAL_GAIN):
    """Inverse gain and preset code from the two weighted counts, in the gain reader's integers.

    Returns the inverse gain in 2^-6 fine code per unit of frequency over f_ref, the preset code,
    whether the slope failed and the cycles from the high window's done to the reader's done.
    """
    square = gain_units * gain_units
    delta = high_weighted - low_weighted
    if delta <= 0:
        return nominal_gain, predicted, True, 2
    divisor = min(delta, QUOTIENT_MAX)
    quotient, gain_cycles = divide(GAIN_NUMERATOR * square, divisor)
    gain_inverse = quotient if quotient else 1

    # Interpolate the code at N f_ref between the two counts, rounded
    target = 2 * ratio * square
    step, preset_cycles = divide(abs(target - low_weighted) * 2 * GAIN_SPAN + (delta >> 1), divisor)
    low = predicted - GAIN_SPAN
    preset = int(np.clip(low + (step if target >= low_weighted else -step), 0, FINE_MAX))
    return gain_inverse, preset, False, 2 + gain_cycles + 1 + preset_cycles + 1


def gain_reading(counter, band, band_count, ratio, windows, nominal_gain=NOMINAL_GAIN):
    """Weighted counts at two codes 205 codes either side of the predicted lock code, at the logic's sample instants.

    Returns the inverse gain in 2^-6 fine code per unit of frequency over f_ref, the preset code and the counts.
    The counter runs on from the band search's done to the sequencer's entry into PRESET.
    """
    gain_units = windows.gain // UNIT_CYCLES
    predicted, predict_cycles = predicted_code(band_count, ratio, windows.comparison // UNIT_CYCLES, nominal_gain)
    low, high = predicted - GAIN_SPAN, predicted + GAIN_SPAN

    # Hand the band over at mid-code and wait for the prediction
    last_band, last_code = counter.setting
    counter.hold(last_band, last_code, BAND_HANDOVER)
    counter.hold(band, last_code, 0.5)
    counter.hold(band, MID_CODE, READER_START + predict_cycles + CODE_DELAY - BAND_HANDOVER - 0.5)

    # Count at both codes and form the reading
    low_weighted = weighted_count(counter.samples(band, low, windows.gain))
    high_weighted = weighted_count(counter.samples(band, high, windows.gain))
    gain_inverse, preset, failed, slope_cycles = gain_arithmetic(low_weighted, high_weighted, predicted, ratio,
                                                                 gain_units, nominal_gain)
    if failed:
        raise RuntimeError(f"band {band}: the weighted count does not rise with the fine code")

    # Run from the predicted code's arrival to PRESET, both counted from the high window's done
    counter.hold(band, predicted, slope_cycles + PRESET_ENTRY - (1 + CODE_DELAY))
    return gain_inverse, preset, {"low": (low, low_weighted), "high": (high, high_weighted)}


def find_band(dco, ratio, windows, phase=0.0, phase_noise=None):
    """Band search and gain reading at the DCO's temperature."""
    counter = Counter(dco, phase, phase_noise)
    band, band_count = band_search(counter, ratio, windows)
    dco.check_measured(band)
    gain_inverse, preset, counts = gain_reading(counter, band, band_count, ratio, windows)
    return Start(band, preset, gain_inverse, int(round(counter.cycles)), counts), counter


def cold_start(params, temperature, ratio, windows, step_ratio=loop_filter.NORM_TYP, seed=1, limit=4096, dco=None,
               phase_noise=None):
    """Reference cycles from reset to LOCKED, with the divider's phase at the ratio change drawn from a seed.

    The loop closes on NORM_TYP, because the first characterizer reading lands 2.1 ms after the bias.
    phase_noise (plant.PhaseNoise) runs through the counts and the loop alike. Returns the cycles to
    LOCKED (None if not within limit) and the start.
    """
    random = np.random.default_rng(seed)
    dco = dco if dco is not None else Dco(params, temperature)
    start, counter = find_band(dco, ratio, windows, phase=random.uniform(0, SEARCH_RATIO), phase_noise=phase_noise)
    cycles = windows.bias_wait + start.cycles + windows.preset

    # Close the loop on the preset with the divided phase the ratio change leaves
    lead = random.uniform(-0.5, 0.5) * ratio / float(dco.frequency(start.band, start.preset_code))
    loop = Loop(params, temperature, start.band, start.preset_code,
                Normalisation(step_ratio, start.gain_inverse, ratio), lead=lead, lfsr=int(random.integers(1, 2**15)), dco=dco,
                phase_noise=phase_noise)
    inside = 0
    for k in range(limit):
        moved = loop.counts[-1] - loop.counts[-2]
        _, error = loop.cycle()
        inside = inside + 1 if abs(error) <= LOCK_QUARTERS and moved == 1 else 0
        if inside >= windows.lock_count:
            return cycles + k + 1, start
    return None, start
