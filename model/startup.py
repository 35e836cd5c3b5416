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

# Inverse gain that the gain reader predicts the lock code with (MANUAL_NORM's reset value)
NOMINAL_GAIN = 13653


@dataclass
class Windows:
    """Sequencer windows in reference cycles."""
    bias_wait: int = 32
    band: int = 32
    comparison: int = 128
    gain: int = 192
    lock_count: int = 32
    # Each window waits four cycles after its band, code or ratio change and takes one to start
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

    def run(self, frequency, periods):
        cycles = frequency * PERIOD * periods
        if self.phase_noise is not None:
            cycles = self.phase_noise.cycles(frequency, cycles)
        self.divider.advance(cycles)

    def count(self, band, code, window, dead):
        frequency = float(self.dco.frequency(band, code))
        self.run(frequency, dead)
        before = self.divider.edges
        self.run(frequency, window)
        self.cycles += dead + window
        return self.divider.edges - before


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


def gain_reading(counter, band, band_count, ratio, windows, nominal_gain=NOMINAL_GAIN):
    """Counts at two codes 205 codes either side of the predicted lock code, in integers as the logic forms them.

    Returns the inverse gain in 2^-6 fine code per unit of frequency over f_ref, the preset code and the counts.
    """
    units = windows.comparison // SEARCH_RATIO
    offset = ratio * units - band_count
    shift = abs(offset) * nominal_gain // (units * 64)
    predicted = int(np.clip(MID_CODE + (shift if offset >= 0 else -shift), GAIN_SPAN, FINE_MAX - GAIN_SPAN))
    low, high = predicted - GAIN_SPAN, predicted + GAIN_SPAN
    count_low = counter.count(band, low, windows.gain, windows.dead)
    count_high = counter.count(band, high, windows.gain, windows.dead)
    delta = count_high - count_low
    if delta <= 0:
        raise RuntimeError(f"band {band}: the count does not rise with the fine code")
    gain_inverse = min(2 * GAIN_SPAN * 64 * (windows.gain // SEARCH_RATIO) // delta, 0xFFFF)

    # Interpolate the code at N f_ref between the two counts, rounded
    wanted = ratio * windows.gain // SEARCH_RATIO - count_low
    step = (abs(wanted) * 2 * GAIN_SPAN + (delta >> 1)) // delta
    preset = int(np.clip(low + (step if wanted >= 0 else -step), 0, FINE_MAX))
    return gain_inverse, preset, {"low": (low, count_low), "high": (high, count_high)}


def find_band(dco, ratio, windows, phase=0.0, phase_noise=None):
    """Band search and gain reading at the DCO's temperature."""
    counter = Counter(dco, phase, phase_noise)
    band, band_count = band_search(counter, ratio, windows)
    gain_inverse, preset, counts = gain_reading(counter, band, band_count, ratio, windows)
    return Start(band, preset, gain_inverse, counter.cycles, counts), counter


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
