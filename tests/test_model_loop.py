"""Cycle loop, start-up and characterizer reading of the model."""
from pathlib import Path

import numpy as np
import pytest

from model import figures, synthetic
from model.loop import characterizer_reading, phase_response
from model.plant import PERIOD, REFERENCE, Dco, PhaseNoise, Tdc
from model.startup import Windows, cold_start, find_band
from scripts.quiet_response import response as recorded_response


@pytest.fixture(scope="module")
def params():
    return synthetic.parameters()


def exact_preset(params, temperature, band):
    dco = Dco(params, temperature)
    code = dco.code_for(band, 16 * REFERENCE)
    gain_inverse = round(REFERENCE / dco.gain(band, code) * 64)
    step_ratio = round(Tdc(params, temperature).step / PERIOD * 2**20)
    return int(round(code)), gain_inverse, step_ratio


@pytest.mark.parametrize("start", [300e-12, -300e-12])
def test_phase_step_settles_with_the_right_sign(params, start):
    code, gain_inverse, step_ratio = exact_preset(params, -40, 13)
    errors = phase_response(params, -40, 13, code, step_ratio, gain_inverse, start, 60)
    print("errors (ps):", np.round(errors[:16] * 1e12, 1))
    assert errors[0] == pytest.approx(start, abs=0.5e-12)

    # The code of the first sample acts from falling edge 1.5, so sample 1 has seen only half a cycle of it
    assert abs(errors[2]) < abs(errors[1]) <= abs(errors[0]) + 5e-12
    assert np.sign(errors[3]) == np.sign(start)
    assert np.all(np.abs(errors[30:]) < 2 * Tdc(params, -40).step)


def test_overshoot_matches_the_phase_margin(params):
    code, gain_inverse, step_ratio = exact_preset(params, -40, 13)
    errors = phase_response(params, -40, 13, code, step_ratio, gain_inverse, 300e-12, 60, dither=False)
    overshoot = -errors.min() / 300e-12
    print(f"overshoot {overshoot * 100:.1f}%")
    assert 0.1 < overshoot < 0.4


def test_band_search_and_gain_reading(params):
    dco = Dco(params, -40)
    start, _ = find_band(dco, 16, Windows())
    middle = [abs(dco.frequency(band, 512) - 1e9) for band in range(32)]
    print(start)
    assert start.band in np.argsort(middle)[:2]
    code = dco.code_for(start.band, 1e9)
    assert abs(start.preset_code - code) < 0.02 * 1024
    local = REFERENCE / dco.gain(start.band, code) * 64
    assert start.gain_inverse == pytest.approx(local, rel=0.05)
    # The gain reading runs from the band search's done to PRESET as the logic does: 2 W + 88 cycles with its
    # serial product and divisions, where the plain counts took 2 (W + 5)
    assert start.cycles == 5 * 37 + 2 * 133 + 2 * 192 + 88


def test_cold_start_locks(params):
    cycles, start = cold_start(params, 25.0, 16, Windows(), seed=3)
    print(f"LOCKED after {cycles} cycles at band {start.band}")
    assert cycles is not None and 32 + 809 + 32 < cycles < 1400


def test_characterizer_reading_gives_the_stage(params):
    step_ratio, offset = characterizer_reading(params, 125)
    stage = params["replica"]["125"]["stage_s"]
    assert step_ratio * 2.0**-20 * PERIOD == pytest.approx(stage, rel=0.005)
    assert offset == pytest.approx(params["characterizer"]["offset_counts"], abs=0.002)


def test_characterizer_reading_with_an_offset_at_each_end(params):
    params = dict(params, characterizer={"offset_counts": {"-40": -0.016, "125": -0.010}})
    _, offset = characterizer_reading(params, 125)
    assert offset == pytest.approx(-0.010, abs=0.002)
    _, offset = characterizer_reading(params, -40)
    assert offset == pytest.approx(-0.016, abs=0.002)


def test_fine_headroom_on_round_numbers(params):
    corner = figures.Corner(params)
    headroom = figures.fine_headroom(corner)
    print(f"headroom {headroom:.1f}%")
    assert 30 < headroom < 45


def test_phase_response_from_the_loop_bench_readings(params):
    dco = Dco(params, -40)
    codes = [205, 400, 560, 819]
    local = Dco.from_points(13, codes, [dco.frequency(13, code) for code in codes], -40)
    reference = Tdc(params, -40)
    tdc = Tdc.from_values(reference.step, reference.zero_skew, reference.shifts)
    code, gain_inverse, step_ratio = exact_preset(params, -40, 13)
    full = phase_response(params, -40, 13, code, step_ratio, gain_inverse, 300e-12, 40)
    read = phase_response(None, -40, 13, code, step_ratio, gain_inverse, 300e-12, 40, dco=local, tdc=tdc)
    assert np.max(np.abs(full - read)) < 0.5 * reference.step


# Response of the noiseless model, first recorded before the phase noise was added (commit 5349833) and again on
# commit b06a496 for the re-timed filter, which the noiseless model must repeat.
# Hosts of one kind differ in its last bits (3e-23 s at sample 10 between two), and a changed loop moves it by picoseconds.
# The cold starts were recorded again on commit e1468be, because the gain reading now mirrors the logic's weighted
# count and its cycles (they were 1038, 973, 1046, 984, 1042 and 991 with the plain counts). The ramp's headroom did
# not move.
QUIET_RESPONSE = Path(__file__).parent / "cases" / "quiet_response.txt"
QUIET_TOLERANCE_S = 1e-18
QUIET_LOCK_CYCLES = [1120, 1062, 1120, 1051, 1120, 1051]
QUIET_HEADROOM = 37.24340175953079


def quiet_response(params, phase_noise=None):
    assert params == synthetic.parameters()
    return recorded_response(phase_noise)


def test_noise_off_repeats_the_old_response(params):
    errors = quiet_response(params)
    old = np.loadtxt(QUIET_RESPONSE)
    print(f"largest difference from the old response {np.max(np.abs(errors - old)):.3g} s")
    assert errors.shape == old.shape
    np.testing.assert_allclose(errors, old, rtol=0, atol=QUIET_TOLERANCE_S)

    # Within one process a noise of zero leaves every bit as it was
    assert np.array_equal(quiet_response(params, PhaseNoise(0.0, seed=9)), errors)


def test_noise_off_repeats_the_old_cold_starts_and_ramp(params):
    cycles = [cold_start(params, 25.0, ratio, Windows(), seed=seed)[0] for ratio in (14, 16, 18) for seed in (1, 2)]
    print("cold starts", cycles)
    assert cycles == QUIET_LOCK_CYCLES
    assert figures.fine_headroom(figures.Corner(params), noise=False) == pytest.approx(QUIET_HEADROOM, abs=1e-9)


def test_noise_on_moves_the_response_and_repeats_with_its_seed(params):
    quiet = quiet_response(params)
    first = quiet_response(params, PhaseNoise.sized(params, seed=3))
    again = quiet_response(params, PhaseNoise.sized(params, seed=3))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, quiet)
    # The first edge comes before any noise, so the start is the same
    assert first[0] == quiet[0]


def test_locked_error_carries_the_sized_noise(params):
    # White FM of 10.2 ps a period gives about 94 ps rms through 1/(1 + L) at a loop gain of 1, 10 kHz
    # to 31.25 MHz (model guide, Noise), so the locked error must lie near it and far from half or twice
    code, gain_inverse, step_ratio = exact_preset(params, -40, 13)
    errors = phase_response(params, -40, 13, code, step_ratio, gain_inverse, 0.0, 8192,
                            phase_noise=PhaseNoise.sized(params, seed=4))
    rms = float(np.std(errors[512:]))
    print(f"locked error {rms * 1e12:.1f} ps rms")
    assert 75e-12 < rms < 125e-12


def test_cold_start_and_ramp_take_the_noise_by_default(params, monkeypatch):
    calls = []
    original = PhaseNoise.sized.__func__

    def counted(cls, params, seed=1):
        calls.append(seed)
        return original(cls, params, seed)

    monkeypatch.setattr(PhaseNoise, "sized", classmethod(counted))
    monkeypatch.setattr(figures, "RATIOS", (16,))
    monkeypatch.setattr(figures, "LOCK_SEEDS", (1,))
    monkeypatch.setattr(figures, "RAMP_CYCLES", 256)
    corner = figures.Corner(params)
    figures.lock_time(corner, 25.0)
    figures.fine_headroom(corner)
    assert len(calls) == 2
    figures.lock_time(corner, 25.0, noise=False)
    figures.fine_headroom(corner, noise=False)
    assert len(calls) == 2
