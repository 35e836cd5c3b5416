"""Figures of the loop model at one corner."""
import numpy as np

from model import bandwidth
from model import filter as loop_filter
from model.loop import Loop, Normalisation, characterizer_reading, loop_gain
from model.parameters import TEMPERATURES
from model.plant import FINE_MAX, PERIOD, REFERENCE, Dco, PhaseNoise, Tdc
from model.startup import SEARCH_RATIO, Windows, cold_start, find_band

RATIOS = (14, 16, 18)
# Divider phases at the start of the band search, evenly over the search ratio's DCO cycles
START_PHASES = 64
SETTLE_CYCLES = 256
RECORD_CYCLES = 1024

# Tones of the response, in cycles a record (61 kHz apart), densest around the -3 dB point. The first
# lies well below the filter's zero, since the closed loop already peaks by up to 10% at 244 kHz
TONES = (1, 4, 16, 25, 29, 33, 37, 41, 45, 49, 53, 57, 61, 66, 74, 82, 98)
MODULATION_STEPS = 4
RAMP_CYCLES = 16384
RAMP_UPDATE = 16
LOCK_SEEDS = (1, 2, 3, 4)
LOCK_LIMIT = 4096
RAMP_SEED = 11
LOCK_NOISE_SEED = 100


def log_nothing(message):
    pass


class Corner:
    """The model at one corner: its DCO at both ends, the readings and the starts."""

    def __init__(self, params, log=log_nothing, phase_count=START_PHASES):
        self.params = params
        self.log = log
        self.dco = {end: Dco(params, end) for end in TEMPERATURES}
        self.phases = tuple(k * SEARCH_RATIO / phase_count for k in range(phase_count))
        self.readings = {}
        self.starts = {}
        self.linear = {}
        self.fits = {}

    def reading(self, temperature):
        if temperature not in self.readings:
            step_ratio, offset = characterizer_reading(self.params, temperature)
            stage = step_ratio * 2.0**-20 * PERIOD
            if not 15e-12 <= stage <= 90e-12:
                raise RuntimeError(f"the reading at {temperature} C gives {stage * 1e12:.1f} ps a stage, out of range")
            self.log(f"  reading at {temperature} C: step ratio {step_ratio} ({stage * 1e12:.2f} ps), "
                     f"offset {offset * 100:.2f}% of a count")
            self.readings[temperature] = step_ratio
        return self.readings[temperature]

    def start(self, ratio, temperature, phase=0.0):
        key = (ratio, temperature, phase)
        if key not in self.starts:
            start, _ = find_band(self.dco[temperature], ratio, Windows(), phase=phase)
            self.log(f"  N = {ratio} at {temperature} C, phase {phase:.3f}: band {start.band}, "
                     f"preset {start.preset_code}, inverse gain {start.gain_inverse / 64:.1f} codes")
            self.starts[key] = start
        return self.starts[key]

    def linear_case(self, end, band, normalisation):
        """Lock code, loop gain and linear bandwidth of one locked case, once for every start with the same registers."""
        key = (end, band, normalisation.step_ratio, normalisation.gain_inverse, normalisation.ratio)
        if key not in self.linear:
            code = self.locked_code(band, normalisation.ratio, end)
            alpha = loop_gain(self.params, end, band, code, normalisation, dco=self.dco[end])
            self.linear[key] = code, alpha, bandwidth.fit_bandwidth(*linear_response(alpha, normalisation))
        return self.linear[key]

    def fitted_bandwidth(self, end, band, code, normalisation, noise=False):
        """Modulation fit of one locked case, once for every start with the same registers."""
        key = (end, band, int(round(code)), normalisation.step_ratio, normalisation.gain_inverse,
               normalisation.ratio, noise)
        if key not in self.fits:
            self.fits[key] = bandwidth.fit_bandwidth(*modulation_response(
                self.params, end, band, code, normalisation, self.dco[end], noise=noise))
        return self.fits[key]

    def locked_code(self, band, ratio, temperature):
        code = self.dco[temperature].code_for(band, ratio * REFERENCE)
        if code is None:
            raise RuntimeError(f"band {band} does not reach {ratio * REFERENCE / 1e6:.1f} MHz at {temperature} C")
        return code


def modulation_response(params, temperature, band, code, normalisation, dco, noise=False):
    """Closed-loop response of the divided edge to a sinusoidal reference phase, quantiser and all.

    Each tone is a whole number of cycles in the measured record, and its amplitude is
    MODULATION_STEPS TDC steps, so the quantiser's error averages out of the Fourier sums.
    noise adds the DCO's seeded phase noise, one seed a tone. Returns the tone frequencies and
    the complex response at each.
    """
    tdc = Tdc(params, temperature)
    amplitude = MODULATION_STEPS * tdc.step
    frequencies, response = [], []
    for harmonic in TONES:
        phase_noise = PhaseNoise.sized(params, harmonic) if noise else None
        loop = Loop(params, temperature, band, int(round(code)), normalisation, lead=tdc.zero_skew,
                    lfsr=harmonic * 997 % 32767 + 1, dco=dco, phase_noise=phase_noise)
        angles = 2 * np.pi * harmonic / RECORD_CYCLES * np.arange(SETTLE_CYCLES + RECORD_CYCLES)
        errors = []
        for angle in angles:
            loop.reference_offset = amplitude * np.sin(angle)
            errors.append(loop.cycle()[0])
        errors = np.array(errors[SETTLE_CYCLES:])
        phasor = np.exp(-1j * angles[SETTLE_CYCLES:])
        reference = np.sum(amplitude * np.sin(angles[SETTLE_CYCLES:]) * phasor)
        frequencies.append(harmonic * REFERENCE / RECORD_CYCLES)
        response.append(1 - np.sum(errors * phasor) / reference)
    return np.array(frequencies), np.array(response)


def phase_sweep(corner, ratio, read_end, end, step_ratio):
    """Loop gain and linear bandwidth of the start at every divider phase, read at read_end and running at end."""
    cases = []
    for phase in corner.phases:
        start = corner.start(ratio, read_end, phase)
        normalisation = Normalisation(step_ratio, start.gain_inverse, ratio)
        code, alpha, linear = corner.linear_case(end, start.band, normalisation)
        cases.append({"ratio": ratio, "read_end": read_end, "end": end, "phase": phase, "band": start.band,
                      "code": code, "gain_inverse": start.gain_inverse, "normalisation": normalisation,
                      "alpha": alpha, "linear_hz": linear})
    return cases


def describe(case):
    return (f"N = {case['ratio']}, gain read at {case['read_end']} C, phase {case['phase']:.3f}, "
            f"running at {case['end']} C")


def tracking_bandwidth(corner, provisional=False, noise=False):
    """Closed-loop -3 dB bandwidth for every ratio and pair of ends, at the slowest and the fastest start phase.

    The modulation fit runs only at the two phases of least and greatest linear bandwidth, since the
    bandwidth rises with the loop gain over the whole range and the fit departs from the linear loop
    by under 1%, nearly alike for neighbouring gains.
    """
    low, high = TEMPERATURES
    results = []
    for ratio in RATIOS:
        for read_end in TEMPERATURES:
            sweeps = {end: phase_sweep(corner, ratio, read_end, end,
                                       loop_filter.NORM_TYP if provisional else corner.reading(end))
                      for end in TEMPERATURES}
            for first, second in zip(sweeps[low], sweeps[high]):
                corner.log(f"  N = {ratio}, gain read at {read_end} C, phase {first['phase']:.3f}: inverse gain "
                           f"{first['gain_inverse'] / 64:.1f} codes, loop gain {first['alpha']:.3f} and "
                           f"{second['alpha']:.3f}, linear {first['linear_hz'] / 1e6:.2f} and "
                           f"{second['linear_hz'] / 1e6:.2f} MHz running at {low} and {high} C")

            # Fit the response at the extreme phases
            for end, cases in sweeps.items():
                least = min(cases, key=lambda case: case["linear_hz"])
                greatest = max(cases, key=lambda case: case["linear_hz"])
                for extreme, case in (("least", least), ("greatest", greatest)):
                    fitted = corner.fitted_bandwidth(end, case["band"], case["code"], case["normalisation"], noise)
                    corner.log(f"  {describe(case)}, {extreme}: code {case['code']:.0f}, loop gain {case['alpha']:.3f}, "
                               f"bandwidth {fitted / 1e6:.2f} MHz (linear {case['linear_hz'] / 1e6:.2f})")
                    results.append({key: case[key] for key in ("ratio", "read_end", "end", "phase", "band",
                                                               "gain_inverse", "alpha", "linear_hz")}
                                   | {"extreme": extreme, "bandwidth_hz": fitted})
    return results


def linear_response(alpha, normalisation, points=4096):
    frequencies = np.linspace(0, REFERENCE / 2, points)
    transfer = bandwidth.open_loop(alpha, normalisation.prop_gain / 2**16, normalisation.int_gain / 2**16)
    frequencies[0] = 1.0
    return frequencies, bandwidth.closed_loop(transfer, frequencies)


def fallback_margin(corner):
    """Least open-loop phase margin with NORM_TYP, over ratios, pairs of ends and divider phases."""
    margins = []
    for ratio in RATIOS:
        for read_end in TEMPERATURES:
            for end in TEMPERATURES:
                cases = phase_sweep(corner, ratio, read_end, end, loop_filter.NORM_TYP)
                by_gain = {}
                for case in cases:
                    normalisation = case["normalisation"]
                    if case["alpha"] not in by_gain:
                        by_gain[case["alpha"]] = bandwidth.phase_margin(bandwidth.open_loop(
                            case["alpha"], normalisation.prop_gain / 2**16, normalisation.int_gain / 2**16))
                case = min(cases, key=lambda case: by_gain[case["alpha"]][0])
                margin, crossing = by_gain[case["alpha"]]
                gains = list(by_gain)
                corner.log(f"  fallback, {describe(case)}: loop gain {min(gains):.3f} to {max(gains):.3f} "
                           f"over {len(cases)} phases, least margin {margin:.1f} deg at {crossing / 1e6:.2f} MHz")
                margins.append(margin)
    return min(margins)


def fine_headroom(corner, noise=True):
    """Least distance of the fine code from either end through -40 -> 125 -> -40 C, bands frozen, in %."""
    low, high = TEMPERATURES
    least = None
    for ratio in RATIOS:
        start = corner.start(ratio, low)
        dco = Dco(corner.params, low)
        normalisation = Normalisation(corner.reading(low), start.gain_inverse, ratio)
        phase_noise = PhaseNoise.sized(corner.params, RAMP_SEED + ratio) if noise else None
        loop = Loop(corner.params, low, start.band, start.preset_code, normalisation,
                    lead=Tdc(corner.params, low).zero_skew, dco=dco, phase_noise=phase_noise)
        for _ in range(SETTLE_CYCLES):
            loop.cycle()
        codes = []
        path = np.concatenate([np.linspace(low, high, RAMP_CYCLES), np.linspace(high, low, RAMP_CYCLES)])
        for k, temperature in enumerate(path):
            if k % RAMP_UPDATE == 0:
                loop.set_temperature(float(temperature))
            loop.cycle()
            codes.append(loop.applied)
        distance = min(min(codes), FINE_MAX - max(codes)) / FINE_MAX * 100
        corner.log(f"  ramp at N = {ratio}, band {start.band}: fine code {min(codes)} to {max(codes)}, "
                   f"headroom {distance:.1f}%")
        least = distance if least is None else min(least, distance)
    return least


def lock_time(corner, temperature, noise=True):
    """Longest cold start from reset to LOCKED over the ratios and seeds, in seconds, and the starts that missed.

    A start that is not LOCKED within LOCK_LIMIT cycles of tracking counts with its windows and the
    whole limit, so the time is a lower bound whenever one missed.
    """
    worst, misses = 0, 0
    windows = Windows()
    for ratio in RATIOS:
        for seed in LOCK_SEEDS:
            phase_noise = PhaseNoise.sized(corner.params, LOCK_NOISE_SEED * ratio + seed) if noise else None
            cycles, start = cold_start(corner.params, temperature, ratio, windows, seed=seed, limit=LOCK_LIMIT,
                                       phase_noise=phase_noise)
            if cycles is None:
                misses += 1
                cycles = windows.bias_wait + start.cycles + windows.preset + LOCK_LIMIT
                corner.log(f"  cold start at {temperature} C, N = {ratio}, seed {seed}: band {start.band}, "
                           f"not LOCKED within {LOCK_LIMIT} cycles of tracking ({cycles * PERIOD * 1e6:.2f} us)")
            else:
                corner.log(f"  cold start at {temperature} C, N = {ratio}, seed {seed}: band {start.band}, "
                           f"LOCKED after {cycles} cycles ({cycles * PERIOD * 1e6:.2f} us)")
            worst = max(worst, cycles)
    return worst * PERIOD, misses


def evaluate(params, temperature, log=log_nothing, corner=None, noise=True, bandwidth_noise=False):
    """Every model figure at the corner; the corner's own temperature sets the cold start.

    noise runs the DCO's seeded phase noise through the temperature ramp and the cold starts.
    The bandwidth fit runs without it unless bandwidth_noise is set (model guide, Noise).
    """
    corner = corner if corner is not None else Corner(params, log)
    log("tracking bandwidth with the characterizer's reading")
    tracking = tracking_bandwidth(corner, noise=bandwidth_noise)
    log("provisional window with NORM_TYP")
    provisional = tracking_bandwidth(corner, provisional=True, noise=bandwidth_noise)
    log("phase margin in fallback")
    margin = fallback_margin(corner)
    for name, cases in (("tracking", tracking), ("provisional", provisional)):
        least = min(cases, key=lambda case: case["bandwidth_hz"])
        greatest = max(cases, key=lambda case: case["bandwidth_hz"])
        log(f"least {name} bandwidth {least['bandwidth_hz'] / 1e6:.3f} MHz at {describe(least)}, "
            f"greatest {greatest['bandwidth_hz'] / 1e6:.3f} MHz at {describe(greatest)}")
    log("fine headroom through the temperature ramp")
    headroom = fine_headroom(corner, noise)
    log("cold start")
    lock, misses = lock_time(corner, temperature, noise)
    return {
        "tracking_bw_low_mhz": min(r["bandwidth_hz"] for r in tracking) / 1e6,
        "tracking_bw_high_mhz": max(r["bandwidth_hz"] for r in tracking) / 1e6,
        "provisional_bw_low_mhz": min(r["bandwidth_hz"] for r in provisional) / 1e6,
        "provisional_bw_high_mhz": max(r["bandwidth_hz"] for r in provisional) / 1e6,
        "loop_gain_low": min(r["alpha"] for r in tracking),
        "loop_gain_high": max(r["alpha"] for r in tracking),
        "fallback_pm_deg": margin,
        "fine_headroom_pct": headroom,
        "lock_time_us": lock * 1e6,
        "lock_misses": misses,
    }


def main():
    import argparse
    import sys

    from model.parameters import load
    parser = argparse.ArgumentParser(description="Model figures from a parameter file")
    parser.add_argument("parameters", help="tests/cases/model_<corner>.json")
    parser.add_argument("--temperature", type=float, required=True, help="temperature of the cold start in C")
    parser.add_argument("--quiet", action="store_true", help="run the ramp and the cold starts without phase noise")
    parser.add_argument("--bandwidth-noise", action="store_true", help="run the bandwidth fit with phase noise too")
    args = parser.parse_args()
    results = evaluate(load(args.parameters), args.temperature, noise=not args.quiet, bandwidth_noise=args.bandwidth_noise,
                       log=lambda message: print(message, file=sys.stderr, flush=True))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
