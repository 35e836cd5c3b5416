"""Known answers of the model's plant blocks and its parameter file."""
import json

import numpy as np
import pytest

from model import synthetic as model_synthetic
from model import parameters
from model import jitter
from model.plant import PERIOD, Characterizer, Dco, Divider, PhaseNoise, Tdc, period_jitter, pump_offset


@pytest.fixture
def params():
    return model_synthetic.parameters()


def test_tdc_reads_mid_code_at_its_zero_skew(params):
    tdc = Tdc(params, -40)
    print("step", tdc.step, "zero skew", tdc.zero_skew)
    assert tdc.code(tdc.zero_skew) == 16
    assert tdc.word(tdc.zero_skew) == (1 << 16) - 1


def test_tdc_counts_up_when_the_divided_edge_leads(params):
    tdc = Tdc(params, -40)
    assert tdc.code(tdc.zero_skew + 1.0 * tdc.step) == 17
    assert tdc.code(tdc.zero_skew - 1.0 * tdc.step) == 15
    assert tdc.code(tdc.zero_skew + 3.4 * tdc.step) == 19
    assert tdc.code(tdc.zero_skew + 3.6 * tdc.step) == 20


def test_tdc_saturates_at_sixteen_steps(params):
    tdc = Tdc(params, 125)
    assert tdc.code(tdc.zero_skew + 16.4 * tdc.step) == 32
    assert tdc.code(tdc.zero_skew + 40 * tdc.step) == 32
    assert tdc.code(tdc.zero_skew - 16.4 * tdc.step) == 0
    assert tdc.word(tdc.zero_skew + 40 * tdc.step) == 0xFFFF_FFFF
    assert tdc.word(tdc.zero_skew - 40 * tdc.step) == 0


def test_tdc_dither_moves_the_sampling_edge_later(params):
    tdc = Tdc(params, -40)
    lead = tdc.zero_skew + 0.3 * tdc.step
    assert [tdc.code(lead, d) for d in range(4)] == [16, 17, 17, 17]
    lead = tdc.zero_skew - 0.3 * tdc.step
    assert [tdc.code(lead, d) for d in range(4)] == [16, 16, 16, 16]
    lead = tdc.zero_skew - 0.2 * tdc.step
    assert [tdc.code(lead, d) for d in range(4)] == [16, 16, 16, 17]


def test_tdc_step_between_the_ends(params):
    assert Tdc(params, 42.5).step == pytest.approx(41e-12)


def test_dco_reproduces_the_measured_points(params):
    dco = Dco(params, -40)
    curve = params["curves"]["-40"]["15"]
    for code, frequency in zip(curve["codes"], curve["freq"]):
        assert dco.frequency(15, code) == pytest.approx(frequency, rel=1e-12)
    for band in (0, 5, 31):
        row = params["bands"]["-40"][band]
        assert [dco.frequency(band, code) for code in (0, 512, 1023)] == pytest.approx(row, rel=1e-9)


def test_dco_rises_with_code_and_falls_with_band(params):
    dco = Dco(params, 25)
    assert np.all(np.diff(dco.frequency(15, np.arange(1024))) > 0)
    assert dco.frequency(14, 512) > dco.frequency(15, 512) > dco.frequency(16, 512)


def test_dco_moves_linearly_between_the_ends(params):
    cold, hot, middle = Dco(params, -40), Dco(params, 125), Dco(params, 42.5)
    assert middle.frequency(15, 300) == pytest.approx((cold.frequency(15, 300) + hot.frequency(15, 300)) / 2)
    with pytest.raises(parameters.ParameterError):
        Dco(params, 130)


def test_divider_counts_edges_and_keeps_its_phase():
    divider = Divider(16, phase=15.5)
    assert divider.advance(1.0) == 1
    assert divider.advance(15.0) == 0
    assert divider.advance(0.6) == 1
    assert divider.lead(1e9) == pytest.approx(0.1e-9)


def test_characterizer_frame_timing(params):
    characterizer = Characterizer(params, -40, offset_counts=0.0)
    characterizer.step(1, 0, 1)
    bits = [characterizer.step(1, 0, 0) for _ in range(12)]
    print("chr_bit after release", bits)
    # s_0 is 1 because the first frame adds the replica delay; the logic sees it from edge r + 5
    assert bits[:4] == [0, 0, 0, 0]
    assert bits[4] == 1
    assert characterizer.step(1, 0, 1) == 0


def test_characterizer_reading_and_omissions(params):
    characterizer = Characterizer(params, -40)
    offset = params["characterizer"]["offset_counts"]
    delay = params["replica"]["-40"]["fixed_delay_s"] / PERIOD
    value, omitted = characterizer.reading(0, 4096)
    print("tap 0", value, "expected", delay + offset)
    assert omitted == 0
    assert value == pytest.approx(delay + offset, abs=2 / 4096)
    value, omitted = characterizer.reading(0, 4096, omit_every=8)
    print("one in 8", value, omitted)
    assert omitted == pytest.approx(1 / 8, abs=2 / 4096)
    assert value == pytest.approx(delay + offset + omitted * (1 - delay), abs=2 / 4096)
    value, _ = characterizer.reading(1, 4096)
    stage = params["replica"]["-40"]["stage_s"] / PERIOD
    assert value == pytest.approx(delay + 32 * stage + offset, abs=2 / 4096)


def test_characterizer_offset_between_the_ends(params):
    params["characterizer"]["offset_counts"] = {"-40": -0.016, "125": -0.010}
    assert pump_offset(params, -40) == -0.016
    assert pump_offset(params, 125) == -0.010
    assert pump_offset(params, 42.5) == pytest.approx(-0.013)
    assert Characterizer(params, 42.5).offset == pytest.approx(-0.013)
    params["characterizer"]["offset_counts"] = -0.0124
    assert Characterizer(params, 42.5).offset == -0.0124


# Phase noise of the DCO
def test_period_jitter_from_the_free_running_phase_noise():
    # L = f0^3 s^2 / f^2: -69.8 dBc/Hz at 1 MHz from 1 GHz is 10.233 ps a period
    assert period_jitter() == pytest.approx(10.233e-12, rel=1e-4)
    own = {"dco_noise": {"phase_noise_dbc": -89.8, "offset_hz": 1e6, "carrier_hz": 1e9}}
    assert period_jitter(own) == pytest.approx(1.0233e-12, rel=1e-4)


def test_seeded_phase_noise_repeats_exactly():
    first = PhaseNoise(10e-12, seed=3).delay(8)
    sequences = []
    for _ in range(2):
        noise = PhaseNoise(10e-12, seed=3)
        sequences.append([noise.delay(8) for _ in range(64)])
    other = PhaseNoise(10e-12, seed=4)
    print("first draws (ps):", np.round(np.array(sequences[0][:4]) * 1e12, 3))
    assert sequences[0] == sequences[1]
    assert sequences[0][0] == first
    assert sequences[0] != [other.delay(8) for _ in range(64)]


@pytest.mark.parametrize("periods", [1, 8, 9.125])
def test_phase_noise_variance_matches_its_size(periods):
    size = period_jitter()
    noise = PhaseNoise.sized(None, seed=5)
    draws = np.array([noise.delay(periods) for _ in range(40000)])
    ratio = np.var(draws) / (periods * size**2)
    print(f"{periods} periods: variance over the sizing {ratio:.4f}")
    # 40000 draws hold the variance within 1.5% (two sigma), where a factor of 2 in s or s^2 is 50% off
    assert ratio == pytest.approx(1.0, abs=0.03)
    assert abs(np.mean(draws)) < 4 * size * np.sqrt(periods / draws.size)


def test_phase_noise_reproduces_the_free_running_spectrum():
    # White FM of the drawn half-period steps, back to L(1 MHz) through the jitter estimate's conversion
    noise = PhaseNoise.sized(None, seed=6)
    step = PERIOD / 2
    draws = np.array([noise.delay(1e9 * step) for _ in range(40000)])
    density = 2 * np.var(draws) / step / (2 * np.pi * 1e6) ** 2
    level = float(jitter.phase_noise_dbc(density, 1e9))
    print(f"L(1 MHz) of the drawn sequence: {level:.2f} dBc/Hz")
    assert level == pytest.approx(-69.8, abs=0.3)


def test_noise_moves_the_divider_the_right_way():
    noise = PhaseNoise(10e-12, seed=2)
    later = noise.delay(8)
    noise = PhaseNoise(10e-12, seed=2)
    assert noise.cycles(1e9, 8.0) == pytest.approx(8.0 - 1e9 * later)
    assert PhaseNoise(0.0).cycles(1e9, 8.0) == 8.0


def test_parameter_file_round_trip(params, tmp_path):
    path = parameters.save(params, tmp_path / "model_tt.json")
    assert next(iter(json.loads(path.read_text()))) == "generated_by"
    assert parameters.load(path)["bands"] == params["bands"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "model_none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text('{"corner": "tt", "bands": [')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("path, value", [
    (("bands", "125"), None),
    (("tdc", "-40", "step_s"), float("nan")),
    (("tdc", "-40", "dither_shift_steps"), [0.0, 0.5, 0.25, 0.75]),
    (("curves", "-40", "15", "freq"), [1e9] * 7),
    (("bands", "-40", 3), [1e9, 9e8, 8e8]),
    (("generated_by",), None),
    (("corner",), "typical"),
    (("replica", "125", "stage_s"), "41e-12"),
    (("characterizer", "offset_counts"), {"-40": -0.01}),
    (("characterizer", "offset_counts"), {"-40": -0.01, "125": "x"}),
    (("dco_noise",), {"phase_noise_dbc": -70.0, "offset_hz": -1e6, "carrier_hz": 1e9}),
    (("dco_noise",), {"phase_noise_dbc": -70.0, "carrier_hz": 1e9}),
])
def test_garbled_parameters_fail(params, path, value):
    with pytest.raises(parameters.ParameterError):
        parameters.validate(model_synthetic.garbled(params, path, value))


@pytest.mark.parametrize("corner", parameters.CORNERS)
def test_committed_parameter_files_hold_one_measured_offset_and_the_bands_near_the_targets(corner):
    from model import bands
    params = parameters.load(parameters.corner_file(corner))
    characterizer = params["characterizer"]
    print(corner, characterizer, params["measured_bands"])
    assert -0.05 < characterizer["offset_counts"] < 0.05
    assert characterizer["offset_temperature"] == {"tt": 25.0, "ss_hot": 125.0, "ff_cold": -40.0}[corner]
    rows = {end: params["bands"][str(end)] for end in parameters.TEMPERATURES}
    assert bands.needed(rows) <= set(params["measured_bands"])
    assert "model bench at commit" in params["generated_by"]
