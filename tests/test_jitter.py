"""Jitter estimate arithmetic"""
import numpy as np
import pytest

from model import jitter

BAND = np.logspace(np.log10(jitter.BAND_LOW), np.log10(jitter.BAND_HIGH), 400)


def analytic_power_law(level, slope, low=jitter.BAND_LOW, high=jitter.BAND_HIGH, at=1e6):
    exponent = slope + 1
    return level / at ** slope / exponent * (high ** exponent - low ** exponent)


# Integration of known slopes

@pytest.mark.parametrize("decades_slope", [0.0, -2.0, -3.0, -1.0])
def test_power_law_integrates_to_its_analytic_value(decades_slope):
    print(f"slope f^{decades_slope}")
    level = jitter.time_psd(-100.0)
    psd = level * (BAND / 1e6) ** decades_slope
    exact = analytic_power_law(level, decades_slope) if decades_slope != -1 else \
        level * 1e6 * np.log(jitter.BAND_HIGH / jitter.BAND_LOW)
    assert jitter.integrate(BAND, psd) == pytest.approx(exact, rel=0.02)


def test_phase_noise_slope_gives_its_jitter():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade, at 1 GHz
    psd = jitter.time_psd(-100.0 - 20 * np.log10(BAND / 1e6))
    amplitude = jitter.time_psd(-100.0) * 1e12
    expected = np.sqrt(amplitude * (1 / jitter.BAND_LOW - 1 / jitter.BAND_HIGH)) * 1e12
    print(f"expected {expected:.3f} ps")
    assert jitter.rms_ps(BAND, psd) == pytest.approx(expected, rel=0.02)
    assert jitter.phase_noise_dbc(psd[0]) == pytest.approx(-100 + 20 * 2, abs=0.01)


def test_integral_clips_to_the_band():
    wide = np.logspace(3, 9, 200)
    psd = np.full(wide.size, 1e-30)
    assert jitter.integrate(wide, psd) == pytest.approx(1e-30 * (jitter.BAND_HIGH - jitter.BAND_LOW), rel=1e-6)


@pytest.mark.parametrize("bad", ["negative", "nan", "short", "falling"])
def test_integral_refuses_a_bad_spectrum(bad):
    psd = np.full(BAND.size, 1e-30)
    frequency = BAND.copy()
    if bad == "negative":
        psd[5] = -1e-30
    elif bad == "nan":
        psd[5] = np.nan
    elif bad == "short":
        frequency = np.logspace(5, 7, BAND.size)
    else:
        frequency = frequency[::-1]
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequency, psd)


# Sources through the loop

def test_tdc_term_with_a_wide_loop_is_the_step_over_root_12():
    step = 40e-12

    # A very wide loop passes the whole band, so the sampled white error comes through whole
    reference_side, _ = jitter.transfers(BAND, lambda f: np.full(np.shape(f), 1e6 + 0j))
    psd = jitter.sampled_white(step ** 2 / 12, BAND) * np.abs(reference_side) ** 2
    fraction = (jitter.BAND_HIGH - jitter.BAND_LOW) / (jitter.REFERENCE / 2)
    expected = step / np.sqrt(12) * np.sqrt(fraction) * 1e12
    print(f"TDC term {jitter.rms_ps(BAND, psd):.3f} ps against {expected:.3f} ps")
    assert jitter.rms_ps(BAND, psd) == pytest.approx(expected, rel=0.02)

    # A source twice as large in power is caught
    assert jitter.rms_ps(BAND, 2 * psd) > expected * 1.3


def test_loop_transfers_at_the_nominal_gain():
    reference_side, dco_side = jitter.transfers(np.array([1e4, 2.65e6, 3e7]))
    assert abs(reference_side[0]) == pytest.approx(1, abs=1e-3)
    assert abs(dco_side[0]) < 1e-3
    assert abs(reference_side[1]) == pytest.approx(2 ** -0.5, rel=0.05)
    assert abs(dco_side[2]) > 0.9
    np.testing.assert_allclose(reference_side + dco_side, 1, atol=1e-12)


def test_ring_noise_through_a_known_sensitivity():
    # White current noise of 1e-22 A^2/Hz through 250 s/C (2 ps for 8 fC)
    h, density = 250.0, 1e-22
    psd = h ** 2 * density / (2 * np.pi * BAND) ** 2
    expected = np.sqrt(h ** 2 * density / (2 * np.pi) ** 2 * (1 / jitter.BAND_LOW - 1 / jitter.BAND_HIGH))
    assert jitter.rms_ps(BAND, psd) == pytest.approx(expected * 1e12, rel=0.02)


@pytest.mark.parametrize("up, down, variance, share", [
    (-8e-12, -8e-12, 16e-24, 0.5),
    (-3e-12, 3e-12, 9e-24, 1.0),
    (-8e-12, -2e-12, None, None),
])
def test_step_variance(up, down, variance, share):
    found, found_share = jitter.step_variance(up, down)
    reversed_found, _ = jitter.step_variance(down, up)
    assert found == pytest.approx(reversed_found)
    if variance is not None:
        assert found == pytest.approx(variance, rel=1e-3)
        assert found_share == pytest.approx(share, abs=2e-3)
    else:
        shares = np.linspace(0, 1, 10001)
        brute = np.max(shares / 2 * (up ** 2 + down ** 2) - (shares / 2 * (up + down)) ** 2)
        assert found == pytest.approx(brute, rel=1e-3)


# Kick records

def synthetic_record(period=1.0e-9, kicks=30, seed=3, shuffle=False):
    """Edges of a ring kicked at known phases with a lopsided sensitivity, and a disturbed first edge."""
    rng = np.random.default_rng(seed)

    def sensitivity(phase):
        return 250 * np.sin(2 * np.pi * phase) + 75 * np.cos(4 * np.pi * phase) - 40

    edges = [0.5e-9 + n * period for n in range(2 * kicks + 6)]
    plan = []
    shift = 0.0
    edges = np.array(edges)
    for k in range(kicks):
        phase = (k * 0.37) % 1.0
        moment = edges[2 + 2 * k] + phase * period
        charge = 8e-15
        delta = sensitivity(phase) * charge
        after = edges > moment
        edges[after] += delta
        shift += delta

        # The first edge after the kick carries an amplitude error that later edges lose
        first = np.argmax(after)
        if edges[first] - moment < period:
            edges[first] += 0.3e-12 * rng.standard_normal()
        plan.append({"time": moment, "charge": charge, "settle": 1.0, "phase": phase, "h": sensitivity(phase)})
    edges += 5e-15 * rng.standard_normal(edges.size)
    if shuffle:
        plan = list(rng.permutation(plan))
    return edges, plan


@pytest.mark.parametrize("shuffle", [False, True])
def test_isf_from_a_synthetic_kick_record(shuffle):
    edges, plan = synthetic_record(shuffle=shuffle)
    period, phases, sensitivity, residual = jitter.isf_from_record(edges, plan, 1e-9)
    print(f"period {period * 1e12:.4f} ps, residual {residual * 1e15:.1f} fs")
    assert period == pytest.approx(1e-9, rel=1e-5)
    np.testing.assert_allclose(phases, [k["phase"] for k in plan], atol=2e-3)
    np.testing.assert_allclose(sensitivity, [k["h"] for k in plan], atol=0.02 * 250)

    # The rms sensitivity is what the white noise sees
    rms = np.sqrt(np.mean(sensitivity ** 2))
    assert rms == pytest.approx(np.sqrt(np.mean(np.array([k["h"] for k in plan]) ** 2)), rel=0.02)


def test_isf_sign_follows_the_edge_delay():
    edges, plan = synthetic_record()
    _, _, forward, _ = jitter.isf_from_record(edges, plan, 1e-9)
    for kick in plan:
        kick["charge"] = -kick["charge"]
    _, _, backward, _ = jitter.isf_from_record(edges, plan, 1e-9)
    np.testing.assert_allclose(forward, -backward)


def test_kick_without_an_edge_of_its_own_fails():
    edges, plan = synthetic_record(kicks=6)
    plan[3]["time"] = plan[2]["time"] + 0.1e-9
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_record(edges, plan, 1e-9)


def test_record_with_a_lost_edge_fails():
    edges, plan = synthetic_record(kicks=6)
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_record(np.delete(edges, 7), plan, 1e-9)


def test_excess_waveform_of_a_known_step():
    period_from, period_to = 1.0e-9, 0.9996e-9
    step_time = 10.3e-9
    glitch = -5e-12
    edges = []
    t = 0.0
    while t < 30e-9:
        edges.append(t)
        t += period_from if t < step_time else period_to
    edges = np.array(edges)

    # Delay the edges 2 ns to 6 ns after the step
    delayed = (edges > step_time + 2e-9) & (edges < step_time + 6e-9)
    edges[delayed] -= glitch
    times, excess = jitter.excess_waveform(edges, step_time, period_from, 0.0, period_to)
    inside = times < step_time + 16e-9
    assert np.max(np.abs(excess[inside & ~np.isin(times, edges[delayed])])) < 0.5e-12
    np.testing.assert_allclose(excess[np.isin(times, edges[delayed])], glitch, atol=0.5e-12)


# ngspice tables

def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_columns(tmp_path / "noise_0_n1.txt", ["frequency", "onoise_spectrum"])


@pytest.mark.parametrize("text", [
    "frequency onoise_spectrum\n1e3 1e-20\n1e4 garbled\n",
    "frequency onoise_spectrum\n1e3 1e-20\n1e4\n",
    "frequency onoise_spectrum\n1e3 1e-20\n1e4 nan\n",
    "frequency other\n1e3 1e-20\n1e4 1e-21\n",
    "frequency onoise_spectrum\n",
])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_columns(path, ["frequency", "onoise_spectrum"])


def test_negative_noise_density_fails():
    with pytest.raises(jitter.JitterError):
        jitter.checked_density([1e-20, -1e-22], "onoise")


def raw_text(vectors, points=2):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tunknown" for k, name in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{vectors[names[0]][p]:.6e}")
        lines += [f"\t{vectors[name][p]:.6e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def noise_vectors(scale=1.0):
    bias = np.array([4e-12, 1e-12])
    dac = np.array([2e-12, 1e-12]) * scale
    return {
        "frequency": np.array([1e3, 1e6]),
        "inoise_spectrum": (bias + dac) * 1e-8,
        "onoise.m.xbias.xmn_out.msky130_fd_pr__nfet_01v8": bias,
        "onoise.m.xbias.xmn_out.msky130_fd_pr__nfet_01v8.id": bias / 2,
        "onoise.m.xdac.xmn_src_s1.msky130_fd_pr__nfet_01v8": np.array([2e-12, 1e-12]) * scale,
        "onoise_spectrum": bias + np.array([2e-12, 1e-12]),
    }


def test_referred_groups_from_a_raw_file(tmp_path):
    path = tmp_path / "noise_fine_i.raw"
    path.write_text(raw_text(noise_vectors()))
    frequency, groups = jitter.referred_groups(jitter.read_raw(path), {
        "bias": lambda p: p.startswith("xbias."), "rest": lambda p: not p.startswith("xbias.")})
    np.testing.assert_allclose(frequency, [1e3, 1e6])
    np.testing.assert_allclose(groups["bias"], [4e-20, 1e-20], rtol=1e-5)
    np.testing.assert_allclose(groups["rest"], [2e-20, 1e-20], rtol=1e-5)


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "noise_fine_i.raw"
    path.write_text(raw_text(noise_vectors(scale=2.0)))
    with pytest.raises(jitter.JitterError):
        jitter.referred_groups(jitter.read_raw(path), {"all": lambda p: True})


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise_vp.raw"
    path.write_text(raw_text(noise_vectors())[:-40])
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(path)


def test_open_loop_of_frequency_from_the_caller():
    frequency = np.array([1e5, 1e6, 1e7])
    nominal = jitter.transfers(frequency)
    passed = jitter.transfers(frequency, lambda f: jitter.open_loop(f, gain=1.0))
    np.testing.assert_allclose(passed, nominal)
    halved = jitter.transfers(frequency, lambda f: jitter.open_loop(f, gain=0.5))
    assert abs(halved[0][2]) < abs(nominal[0][2])


def write_ring_tables(folder, white, flicker_device=None, flicker_level=0.0):
    grid = np.logspace(3, 9, 31)
    for k in range(4):
        for node in jitter.RING_NODES:
            stage = jitter.STAGE_OF_NODE[node]
            names = [jitter.device_vector(stage, pattern, model, "1overf").strip("'")
                     for pattern, model, _ in jitter.STAGE_DEVICES]
            columns = [grid, np.full(grid.size, white)]
            for name in names:
                level = flicker_level if name.split(".")[3] == flicker_device.format(stage) else 0.0
                columns.append(level / grid)
            rows = ["frequency onoise_spectrum " + " ".join(names)]
            rows += [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack(columns)]
            (folder / f"noise_{k}_{node}.txt").write_text("\n".join(rows) + "\n")


def flat_isf(h):
    return {"ring_phase": np.linspace(0, 1, 8, endpoint=False), "ring_h": np.full(8, h),
            "own_offset": {node: 0.0 for node in jitter.RING_NODES}, "period": 1e-9,
            "bias_points": [{"phase": (k + 0.5) / 4} for k in range(4)]}


def test_ring_terms_of_known_tables(tmp_path):
    h, white, flicker = 300.0, 1e-22, 1e-16
    write_ring_tables(tmp_path, white, "xmn_foot{}", flicker)
    frequency = np.array([1e5, 1e6])
    found_white, found_flicker = jitter.ring_terms(flat_isf(h), tmp_path, frequency)

    # Three nodes of white noise, and one footer's flicker on each node with the same sensitivity
    np.testing.assert_allclose(found_white, 3 * h ** 2 * white / (2 * np.pi * frequency) ** 2, rtol=1e-3)
    np.testing.assert_allclose(found_flicker, 3 * h ** 2 * flicker / frequency / (2 * np.pi * frequency) ** 2, rtol=1e-3)


def test_ring_terms_refuse_a_missing_bias_point(tmp_path):
    write_ring_tables(tmp_path, 1e-22, "xmn_foot{}", 0.0)
    (tmp_path / "noise_2_n2.txt").unlink()
    with pytest.raises(jitter.JitterError):
        jitter.ring_terms(flat_isf(300.0), tmp_path, np.array([1e6]))


def test_noise_sweep_covers_the_band_and_the_carrier():
    kind, per_decade, start, stop = jitter.NOISE_SWEEP.split()
    assert kind == "dec" and int(per_decade) == 5
    assert float(start) <= jitter.BAND_LOW and float(stop) >= jitter.TARGET

    # Each point is one of the sweep from 1 kHz, so the estimate reads the same grid
    assert np.log10(float(start) / 1e3) * int(per_decade) == pytest.approx(round(np.log10(float(start) / 1e3) * 5))
