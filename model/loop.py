"""Cycle-by-cycle loop: DCO, divider, TDC, filter and characterizer."""
from dataclasses import dataclass

import numpy as np

from model import filter as loop_filter
from model.plant import PERIOD, REFERENCE, Characterizer, Dco, Divider, Tdc

READING_FRAMES = 8192
CALIBRATION_OMISSIONS = (8, 4)
STEP_RATIO_BITS = 20


@dataclass
class Normalisation:
    """Register values that set the loop gain."""
    step_ratio: int
    gain_inverse: int
    ratio: int = 16
    prop_gain: int = loop_filter.PROP_GAIN
    int_gain: int = loop_filter.INT_GAIN

    def scales(self):
        return loop_filter.scales(self.step_ratio, self.ratio, self.gain_inverse, self.prop_gain, self.int_gain)


class Loop:
    """The locked loop, one step a reference cycle.

    The word of reference edge k is captured on the falling edge k + 0.5 and its code is
    registered on the falling edge k + 1.5, so the DCO runs each half period at one code.
    The slip rule sees the step of the divided count between falling edges k - 1.5 and k - 0.5.
    """

    def __init__(self, params, temperature, band, code, normalisation, lead=0.0, dither=True, shaping=True,
                 lfsr=1, tdc_noise_s=0.0, seed=1, dco=None, tdc=None, phase_noise=None):
        self.dco = dco if dco is not None else Dco(params, temperature)
        self.phase_noise = phase_noise
        self.tdc = tdc if tdc is not None else Tdc(params, temperature, noise_s=tdc_noise_s, seed=seed)
        self.band = band
        self.normalisation = normalisation
        prop_scale, int_scale = normalisation.scales()
        self.filter = loop_filter.Filter(prop_scale, int_scale, shaping=shaping)
        self.filter.preset(code)
        self.dither = loop_filter.DitherSource(dither, lfsr)
        self.applied = code
        self.pending = code
        self.reference_offset = 0.0
        self.loop_enable = True

        # Place the divider so that the divided edge leads the reference edge by lead
        frequency = self.frequency()
        self.divider = Divider(normalisation.ratio, (lead * frequency) % normalisation.ratio)
        self.counts = [-2, -1]

    def frequency(self):
        return float(self.dco.frequency(self.band, self.applied))

    def set_temperature(self, temperature):
        self.dco.set_temperature(temperature)
        self.tdc.set_temperature(temperature)

    def lead(self):
        """Time by which the divided edge leads the reference edge at the TDC's pins."""
        return self.divider.lead(self.frequency()) + self.reference_offset

    def cycle(self):
        """One reference cycle; returns the phase error at this edge (s) and the error taken (quarter steps)."""
        lead = self.lead()

        # Decode the word with the dither that shifted it and the slip rule
        dither = self.dither.code
        error, saturated = loop_filter.decode(self.tdc.word(lead, dither), dither)
        moved = self.counts[-1] - self.counts[-2]
        error = loop_filter.slip_error(error, saturated, moved)
        code = self.filter.update(error) if self.loop_enable else self.filter.code

        # Run the first half period, then register the previous code on the falling edge
        self.advance()
        self.counts = [self.counts[-1], self.divider.edges]
        self.dither.step()
        self.applied, self.pending = self.pending, code
        self.advance()
        return lead - self.tdc.zero_skew, error

    def advance(self):
        """Run the DCO for half a reference period at the applied code."""
        frequency = self.frequency()
        cycles = frequency * PERIOD / 2
        if self.phase_noise is not None:
            cycles = self.phase_noise.cycles(frequency, cycles)
        self.divider.advance(cycles)


def phase_response(params, temperature, band, preset_code, step_ratio, gain_inverse, start_error_s, cycles,
                   ratio=16, dither=True, shaping=True, lfsr=1, dco=None, tdc=None, phase_noise=None):
    """Phase error at each reference edge from the first filtered sample, started from presets.

    The DCO has run at the preset code before the first sample, whose divided edge leads the
    TDC's zero by start_error_s. Returns an array of cycles errors in seconds, positive when
    the divided edge is early. dco and tdc (Dco.from_points, Tdc.from_values) stand in for
    the parameter set where a bench has read the band and the TDC itself; params may then be None.
    phase_noise (plant.PhaseNoise) adds the DCO's seeded period errors; None runs it noiseless.
    """
    normalisation = Normalisation(step_ratio, gain_inverse, ratio)
    tdc = tdc if tdc is not None else Tdc(params, temperature)
    loop = Loop(params, temperature, band, preset_code, normalisation, lead=start_error_s + tdc.zero_skew,
                dither=dither, shaping=shaping, lfsr=lfsr, dco=dco, tdc=tdc, phase_noise=phase_noise)
    return np.array([loop.cycle()[0] for _ in range(cycles)])


def characterizer_reading(params, temperature, frames=READING_FRAMES, seed=1):
    """Step ratio from the four readings of the characterizer controller, and the calibration.

    Calibration at two omission settings gives the pump offset, and the 32 stages are the tap-32
    reading less the tap-0 reading. Returns the step ratio in 2^-20 of T_ref and the offset.
    """
    characterizer = Characterizer(params, temperature, seed=seed)
    settings = []
    for every in CALIBRATION_OMISSIONS:
        settings.append(characterizer.reading(0, frames, omit_every=every))
    tap0, _ = characterizer.reading(0, frames)
    tap32, _ = characterizer.reading(1, frames)
    (y1, w1), (y2, w2) = settings
    slope = (y2 - y1) / (w2 - w1)
    offset = y1 - slope * w1 + slope - 1
    step_ratio = round((tap32 - tap0) / 32 * 2**STEP_RATIO_BITS)
    return step_ratio, offset


def loop_gain(params, temperature, band, code, normalisation, dco=None):
    """Loop gain over its nominal value: the normalisation against the true TDC step and local DCO gain."""
    dco = dco if dco is not None else Dco(params, temperature)
    tdc = Tdc(params, temperature)
    prop_scale, _ = normalisation.scales()
    gain = dco.gain(band, code)
    proportional = prop_scale * 2.0**-18 * gain / (tdc.step * normalisation.ratio * REFERENCE**2)
    return proportional / (normalisation.prop_gain * 2.0**-16)
