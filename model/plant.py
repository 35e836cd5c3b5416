"""Plant blocks of the loop model, from measured parameters."""
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.parameters import (BAND_CODES, BANDS, TEMPERATURES, ParameterError, measured_bands, validate,
                              validate_oscillator)

REFERENCE = 62.5e6
PERIOD = 1 / REFERENCE
FINE_MAX = 1023
WORD_BITS = 32
MID_CODE = 16
FRAME_CYCLES = 4

# Free-running phase noise of the DCO at 1 MHz from a 1.0 GHz carrier, ring, starving current and
# bias reference together, from the jitter estimate at tt (jitter guide, Results at tt). The
# estimate runs at tt only, so every parameter set without its own dco_noise entry takes it.
FREE_RUNNING_DBC = -69.8
FREE_RUNNING_OFFSET = 1e6
FREE_RUNNING_CARRIER = 1e9
NOISE_STREAM = 7


def end_weight(temperature):
    """Weight of the hot end at a temperature between the two measured ends."""
    low, high = TEMPERATURES
    if not low <= temperature <= high:
        raise ParameterError(f"{temperature} C lies outside the measured ends {low} and {high} C")
    return (temperature - low) / (high - low)


def between_ends(values, temperature):
    """Linear interpolation of a per-end quantity {-40: x, 125: y}."""
    weight = end_weight(temperature)
    return (1 - weight) * values[TEMPERATURES[0]] + weight * values[TEMPERATURES[1]]


class Dco:
    """Frequency of the ring at a band and fine code, at a temperature between the measured ends.

    Bands with full curves follow a least-squares cubic through the measured codes, which
    averages the scatter of the short frequency readings (a few tenths of a percent) out of
    the local gain. The other bands follow the parabola through codes 0, 512 and 1023, which
    carries the ring's bow. Between the ends the frequency moves linearly with temperature.
    """

    def __init__(self, params, temperature):
        validate_oscillator(params)
        self.measured = measured_bands(params)
        self.full_curves = sorted(int(band) for band in params["curves"][str(TEMPERATURES[0])])
        codes = np.arange(FINE_MAX + 1)
        self.tables = {}
        for end in TEMPERATURES:
            table = params["bands"][str(end)]
            rows = []
            for band in range(BANDS):
                curve = params["curves"][str(end)].get(str(band))
                if curve:
                    rows.append(np.polyval(np.polyfit(curve["codes"], curve["freq"], 3), codes))
                else:
                    rows.append(np.polyval(np.polyfit(BAND_CODES, table[band], 2), codes))
                if np.any(np.diff(rows[-1]) <= 0):
                    raise ParameterError(f"the tuning curve of band {band} at {end} C does not rise at every code")
            self.tables[end] = np.array(rows)
        self.set_temperature(temperature)

    @classmethod
    def from_points(cls, band, codes, frequencies, temperature):
        """A DCO of one band from a few measured codes at one temperature, as the loop bench reads it."""
        codes, frequencies = np.asarray(codes, dtype=float), np.asarray(frequencies, dtype=float)
        if codes.size < 2 or codes.shape != frequencies.shape or np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise ParameterError("a band needs at least two codes in order with rising frequencies")
        dco = cls.__new__(cls)
        shape = PchipInterpolator(codes, frequencies, extrapolate=True)(np.arange(FINE_MAX + 1))
        table = np.full((BANDS, FINE_MAX + 1), np.nan)
        table[band] = shape
        dco.full_curves = [band]
        dco.measured = None
        dco.tables = {end: table for end in TEMPERATURES}
        dco.set_temperature(temperature)
        return dco

    def set_temperature(self, temperature):
        weight = end_weight(temperature)
        self.temperature = temperature
        self.table = (1 - weight) * self.tables[TEMPERATURES[0]] + weight * self.tables[TEMPERATURES[1]]

    def frequency(self, band, code):
        """Frequency at an integer fine code (clipped to the range), or an array of codes."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} out of range")
        if isinstance(code, (int, np.integer)):
            return self.table[band][min(max(code, 0), FINE_MAX)]
        return self.table[band][np.clip(code, 0, FINE_MAX)]

    def check_measured(self, band):
        """Refuse a band that the search picked where it or a neighbour was not read at every code."""
        if self.measured is None:
            return
        unread = sorted({band - 1, band, band + 1} - self.measured - {-1, BANDS})
        if unread:
            raise RuntimeError(f"the band search picked band {band}, but bands {unread} were not read at every code")

    def gain(self, band, code, span=8):
        """Local gain in Hz a code, from a symmetric difference."""
        code = int(round(code))
        low, high = max(code - span, 0), min(code + span, FINE_MAX)
        return float(self.table[band][high] - self.table[band][low]) / (high - low)

    def code_for(self, band, target):
        """Fractional fine code at which the band reaches a frequency, or None off the band."""
        row = self.table[band]
        if not row[0] <= target <= row[-1]:
            return None
        return float(np.interp(target, row, np.arange(FINE_MAX + 1)))


def period_jitter(params=None):
    """Rms jitter of one DCO period (s) for the seeded phase noise.

    Independent period errors of rms s are white frequency noise with L(f) = f0^3 s^2 / f^2, so s
    follows from L at one offset. The whole of L(1 MHz) is taken as white FM, although the estimate
    finds the starving current's flicker there as well, so the closed loop carries somewhat more
    jitter than the estimate (model guide, Noise).
    """
    noise = (params or {}).get("dco_noise")
    if noise:
        dbc, offset, carrier = noise["phase_noise_dbc"], noise["offset_hz"], noise["carrier_hz"]
    else:
        dbc, offset, carrier = FREE_RUNNING_DBC, FREE_RUNNING_OFFSET, FREE_RUNNING_CARRIER
    return float(np.sqrt(10 ** (dbc / 10) * offset**2 / carrier**3))


class PhaseNoise:
    """Seeded random period errors of the DCO, summed over the periods of each step.

    The errors of n periods add to one normal number of n times the variance, so one draw a step
    gives the same sequence of edge times as one draw a period would.
    """

    def __init__(self, period_jitter_s, seed=1):
        if not period_jitter_s >= 0:
            raise ParameterError(f"period jitter {period_jitter_s} is not a size")
        self.period_jitter = float(period_jitter_s)
        self.random = np.random.default_rng([NOISE_STREAM, seed])

    @classmethod
    def sized(cls, params, seed=1):
        return cls(period_jitter(params), seed)

    def delay(self, periods):
        """Time by which the edges fall later after a number of DCO periods (s)."""
        return self.period_jitter * np.sqrt(periods) * self.random.standard_normal()

    def cycles(self, frequency, periods):
        """The periods that the DCO at a frequency really runs in the time of `periods` noiseless ones."""
        return periods - frequency * self.delay(periods)


class Tdc:
    """Flash TDC as a quantiser: step, zero-code skew, range of +-16 steps and the dither shifts.

    lead_s is the time by which the divided edge leads the reference edge at the TDC's pins.
    The code reads 16 at the zero-code skew, and dither code d moves the sampling edge later
    by its measured shift in steps.
    """

    def __init__(self, params, temperature, noise_s=0.0, seed=1):
        validate(params)
        self.ends = {end: params["tdc"][str(end)] for end in TEMPERATURES}
        self.noise = noise_s
        self.random = np.random.default_rng(seed)
        self.set_temperature(temperature)

    @classmethod
    def from_values(cls, step_s, zero_skew_s, dither_shift_steps=(0.0, 0.25, 0.5, 0.75)):
        """A TDC from its step, zero-code skew and dither shifts at one temperature."""
        if not step_s > 0 or len(dither_shift_steps) != 4:
            raise ParameterError("a TDC needs a positive step and four dither shifts")
        values = {"step_s": step_s, "zero_skew_s": zero_skew_s, "dither_shift_steps": list(dither_shift_steps)}
        tdc = cls.__new__(cls)
        tdc.ends = {end: values for end in TEMPERATURES}
        tdc.noise = 0.0
        tdc.random = np.random.default_rng(1)
        tdc.set_temperature(TEMPERATURES[0])
        return tdc

    def set_temperature(self, temperature):
        ends = self.ends
        self.step = between_ends({end: value["step_s"] for end, value in ends.items()}, temperature)
        self.zero_skew = between_ends({end: value["zero_skew_s"] for end, value in ends.items()}, temperature)
        self.shifts = [between_ends({end: value["dither_shift_steps"][d] for end, value in ends.items()}, temperature)
                       for d in range(4)]

    def code(self, lead_s, dither=0):
        """Count of ones n, 0 to 32."""
        if self.noise:
            lead_s += self.noise * self.random.standard_normal()
        position = (lead_s - self.zero_skew) / self.step + self.shifts[dither]
        return int(min(max(math.floor(position + 0.5) + MID_CODE, 0), WORD_BITS))

    def word(self, lead_s, dither=0):
        """Thermometer word with bit k = tdc_word[k]."""
        return (1 << self.code(lead_s, dither)) - 1


class Divider:
    """Divided-edge counter driven by the DCO's phase in cycles."""

    def __init__(self, ratio, phase=0.0):
        if not 8 <= ratio <= 31:
            raise ValueError(f"ratio {ratio} out of the divider's range")
        self.ratio = ratio
        self.phase = phase
        self.edges = 0

    def advance(self, cycles):
        """Run the divider through a number of DCO cycles; return the divided edges passed."""
        before = np.floor(self.phase / self.ratio)
        self.phase += cycles
        passed = int(np.floor(self.phase / self.ratio) - before)
        self.edges += passed
        return passed

    def set_ratio(self, ratio):
        """Change the ratio, keeping the cycles since the last divided edge."""
        since = self.phase - np.floor(self.phase / self.ratio) * self.ratio
        self.ratio = ratio
        self.phase = since

    def lead(self, frequency):
        """Time since the nearest divided edge (positive when the edge has passed)."""
        since = self.phase - np.floor(self.phase / self.ratio) * self.ratio
        if since > self.ratio / 2:
            since -= self.ratio
        return since / frequency


def pump_offset(params, temperature):
    """Pump offset c in counts at a temperature, from one figure or one a temperature end."""
    offset = params.get("characterizer", {}).get("offset_counts", 0.0)
    if isinstance(offset, dict):
        return between_ends({end: offset[str(end)] for end in TEMPERATURES}, temperature)
    return offset


class Characterizer:
    """First-order delta-sigma loop around the replica line, one call a reference cycle.

    step(tap, cal_omit, int_reset) takes the logic's outputs as driven after rising edge k
    and returns chr_bit as the logic samples it at rising edge k + 1. The charge on C_int is
    kept in units of I T_ref, and the pump adds offset_counts of a count every frame (by default the
    parameter set's, interpolated between the temperature ends where it holds one at each).
    """

    def __init__(self, params, temperature, offset_counts=None, noise_counts=0.0, seed=1):
        validate(params)
        replica = {end: params["replica"][str(end)] for end in TEMPERATURES}
        self.fixed = between_ends({end: value["fixed_delay_s"] for end, value in replica.items()}, temperature) / PERIOD
        self.stage = between_ends({end: value["stage_s"] for end, value in replica.items()}, temperature) / PERIOD
        if offset_counts is None:
            offset_counts = pump_offset(params, temperature)
        self.offset = offset_counts
        self.noise = noise_counts
        self.random = np.random.default_rng(seed)
        self.reset()

    def delay(self, tap):
        """Replica delay over T_ref at tap 0 or tap 32."""
        return self.fixed + (32 * self.stage if tap else 0.0)

    def reset(self):
        self.charge = 0.0
        self.bit = 0
        self.running = False
        self.cycle = 0
        self.omit_next = 0
        self.omissions = 0

    def step(self, tap, cal_omit, int_reset):
        # Take int_reset on the falling edge
        if int_reset:
            self.reset()
            return self.bit
        if not self.running:
            self.running = True
            self.cycle = 0
        else:
            self.cycle += 1

        # Close a frame at CK, then register the bit and the next omission request
        if self.cycle >= FRAME_CYCLES and self.cycle % FRAME_CYCLES == 0:
            delay = self.delay(tap)
            if self.bit:
                self.charge -= 1.0 - delay
            else:
                self.charge += delay
                if self.omit_next:
                    self.charge += 1.0 - delay
                    self.omissions += 1
            self.charge += self.offset
            decision = self.charge + (self.noise * self.random.standard_normal() if self.noise else 0.0)
            self.bit = int(decision > 0)
        if self.cycle % FRAME_CYCLES == 0:
            self.omit_next = int(bool(cal_omit))
        return self.bit

    def reading(self, tap, frames, omit_every=0):
        """Ones over frames of a whole reading with N = 1 of every omit_every S0 pulses omitted.

        Drives step() cycle by cycle as the logic would, with its count of omissions owed.
        Returns the value and the omissions that took effect over frames.
        """
        self.step(tap, 0, 1)
        owed, ones, omitted_before = 0, 0, 0
        cal_omit = 0
        for frame in range(frames + 1):
            for phase in range(FRAME_CYCLES):
                bit = self.step(tap, cal_omit if phase == 0 else 0, 0)
            if frame == 0:
                continue
            ones += bit
            # Owe one omission every omit_every frames and drop the debt when one took effect
            if omit_every and frame % omit_every == 1 % omit_every:
                owed += 1
            taken = self.omissions - omitted_before
            omitted_before = self.omissions
            owed -= taken
            cal_omit = int(owed > 0)
        return ones / frames, self.omissions / frames
