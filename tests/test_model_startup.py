"""Known-answer tests of the model's gain reading, by hand and against the RTL gain reader."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import startup
from model.plant import PERIOD, REFERENCE, Dco
from model.startup import Counter, Windows, gain_arithmetic, predicted_code, weighted_count

ROOT = Path(__file__).resolve().parents[1]
SEED = 20270114
LENGTH = 2048
START_CYCLE = 10


def test_weighted_count_by_hand():
    # Rate 1 over W = 8 gives (4 + 5 + 6 + 7) - (0 + 1 + 2 + 3) = 16 = 1 x (W/2)^2
    assert weighted_count(list(range(8))) == 16
    assert weighted_count([1020, 1021, 1022, 1023, 0, 1, 2, 3]) == 16

    # Rate 2.5 quantised: (10 + 12 + 15 + 17) - (0 + 2 + 5 + 7) = 40
    assert weighted_count([0, 2, 5, 7, 10, 12, 15, 17]) == 40
    assert weighted_count([7] * 8) == 0


def test_predicted_code_by_hand():
    # 6 x 13653 // 1024 = 79, clamped to 205 ... 818 otherwise
    assert predicted_code(250, 16, 16) == (591, 36)
    assert predicted_code(300, 16, 16)[0] == 205
    assert predicted_code(0, 16, 16)[0] == 818
    assert predicted_code(256, 16, 16)[0] == 512


def test_gain_arithmetic_by_hand():
    # 52480 x 576 // 3000 = 10076; (1432 x 410 + 1500) // 3000 = 196 above code 307
    assert gain_arithmetic(17000, 20000, 512, 16, 24) == (10076, 503, False, 38)

    # A low count above the target: (568 x 410 + 1500) // 3000 = 78 below code 307
    assert gain_arithmetic(19000, 22000, 512, 16, 24) == (10076, 229, False, 38)

    # No slope keeps the nominal gain and the predicted code, and ends two cycles after the window
    assert gain_arithmetic(18000, 18000, 600, 16, 24) == (startup.NOMINAL_GAIN, 600, True, 2)

    # 30228480 >> 16 = 461 is not below 400, so the quotient saturates in one cycle
    assert gain_arithmetic(18000, 18400, 512, 16, 24) == (65535, 307 + (432 * 410 + 200) // 400, False, 22)

    # A difference beyond 16 bits divides by 65535: 208293120 // 65535 = 3178, 22179018 // 65535 = 338
    assert gain_arithmetic(25401, 120657, 512, 10, 63) == (3178, 645, False, 38)

    # A zero quotient reads as 1
    assert gain_arithmetic(0, 60000, 512, 16, 1) == (1, 307, False, 38)


def test_samples_sit_one_cycle_after_the_code_and_one_a_cycle():
    codes = [0, 512, 1023]
    dco = Dco.from_points(12, codes, [0.9e9, 1.0e9, 1.1e9], -40)
    counter = Counter(dco, phase=3.25)
    frequency = float(dco.frequency(12, 400))
    taken = counter.samples(12, 400, 24)
    expected = [int(np.floor((3.25 + frequency * PERIOD * (startup.SAMPLE_DELAY + k)) / 8)) for k in range(24)]
    assert taken == expected
    assert counter.cycles == pytest.approx(24 + startup.WINDOW_DONE + 1)


def test_gain_reading_of_a_straight_band():
    dco = Dco.from_points(12, [0, 1023], [0.9e9, 1.1e9], -40)
    counter = Counter(dco, phase=1.5)
    counter.setting = (12, startup.MID_CODE)
    windows = Windows()
    gain_inverse, preset, counts = startup.gain_reading(counter, 12, 128, 16, windows)
    units = windows.gain // startup.UNIT_CYCLES
    for code, weighted in counts.values():
        rate = float(dco.frequency(12, code)) * PERIOD / 8
        print(f"code {code}: weighted {weighted}, rate x 16 U^2 = {rate * 16 * units**2:.1f}")
        assert abs(weighted - rate * 16 * units**2) <= units * 8 / 2
    exact = REFERENCE / (0.2e9 / 1023) * 64
    print(f"inverse gain {gain_inverse} against {exact:.1f}, preset {preset}")
    assert gain_inverse == pytest.approx(exact, rel=0.005)
    assert abs(preset - 1023 * (1e9 - 0.9e9) / 0.2e9) <= 1.5
    assert counter.cycles == pytest.approx(2 * windows.gain + 88)


# RTL cases: ratio, compare units, gain units, band count, rates before, at the low code and at the high code in
# divided edges a cycle, the start phase, and the spread of each cycle's rate
CASES = {
    "typical": (16, 16, 24, 250, 2.0, 1.85, 2.2, 0.3, 0.3),
    "count wraps": (14, 16, 24, 230, 1.75, 1.6, 1.9, 814.6, 0.3),
    "low count above the target": (16, 16, 4, 256, 2.0, 2.15, 2.4, 5.9, 0.3),
    "no slope": (16, 16, 24, 256, 2.0, 2.0, 1.9, 0.0, 0.0),
    "saturated quotient": (16, 16, 24, 256, 2.0, 1.95, 1.98, 0.5, 0.0),
    "saturated divisor": (10, 16, 63, 160, 1.25, 0.4, 1.9, 0.1, 0.3),
}


def count_sequence(name):
    """Synchronised counts, entry k held from falling edge k + 0.5, with the rates switched where the model's codes act.

    Entry k is the divided count of falling edge k - 0.5. Each cycle's rate and each entry's phase carry random
    parts, and the count never falls, so a window shifted by one cycle reads differently.
    """
    ratio, compare_units, gain_units, band_count, before, low_rate, high_rate, phase, spread = CASES[name]
    random = np.random.default_rng(SEED + list(CASES).index(name))
    low_code, high_code = code_cycles(name)[:2]
    edges, counts = 0, []
    for k in range(LENGTH):
        # The code of register edge P acts at P + 1.5, and the step into entry k starts at falling edge k - 1.5
        acting = k - 1.5 - startup.CODE_DELAY
        if k:
            rate = high_rate if acting >= high_code else low_rate if acting >= low_code else before
            phase += rate + spread * random.uniform(-1, 1)
        edges = max(edges, int(np.floor(phase + random.uniform(-0.45, 0.45))))
        counts.append(edges % 1024)
    return counts


def code_cycles(name):
    """Rising edges at which the model puts the gain reader's low, high and predicted codes."""
    ratio, compare_units, gain_units, band_count = CASES[name][:4]
    low = START_CYCLE + predicted_code(band_count, ratio, compare_units)[1]
    spacing = gain_units * startup.UNIT_CYCLES + startup.WINDOW_DONE + 1
    return low, low + spacing, low + 2 * spacing


def model_reading(name, counts):
    """Window samples, weighted counts and the model's reading at the model's sample instants."""
    ratio, compare_units, gain_units, band_count = CASES[name][:4]
    window = gain_units * startup.UNIT_CYCLES
    predicted = predicted_code(band_count, ratio, compare_units)[0]
    samples = []
    for register in code_cycles(name)[:2]:
        # Entry k holds the count of falling edge k - 0.5
        first = int(register + startup.CODE_DELAY + startup.SAMPLE_DELAY + 0.5)
        samples.append(counts[first:first + window])
    weighted = [weighted_count(taken) for taken in samples]
    return samples, weighted, gain_arithmetic(weighted[0], weighted[1], predicted, ratio, gain_units)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_reader")
    image = folder / "gain_reader_kat.vvp"
    sources = [ROOT / "tests/rtl/gain_reader_kat_tb.sv"] + [ROOT / "rtl" / name for name in (
        "gain_reader.sv", "edge_window.sv", "serial_multiplier.sv", "serial_divider.sv")]
    print("compiling the gain reader testbench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources], check=True)
    return folder, image


def run_reader(testbench, name, counts):
    folder, image = testbench
    ratio, compare_units, gain_units, band_count = CASES[name][:4]
    source = folder / f"{name.replace(' ', '_')}.hex"
    source.write_text("".join(f"{value:03x}\n" for value in counts))
    result = subprocess.run(["vvp", "-n", str(image), f"+counts={source}", f"+ratio={ratio}",
                             f"+compare_units={compare_units}", f"+gain_units={gain_units}",
                             f"+band_count={band_count}", f"+nominal_gain={startup.NOMINAL_GAIN}"],
                            capture_output=True, text=True, check=True)
    print(result.stdout.strip())
    assert "ERROR" not in result.stdout
    lines = [line.split() for line in result.stdout.splitlines()]
    codes = [tuple(int(field) for field in line[1:]) for line in lines if line and line[0] == "code"]
    done = [tuple(int(field) for field in line[1:]) for line in lines if line and line[0] == "done"]
    assert len(done) == 1, "the testbench reported one result"
    return codes, done[0]


def test_cases_cover_the_branches():
    readings = {name: model_reading(name, count_sequence(name)) for name in CASES}
    for name, (samples, weighted, result) in readings.items():
        print(f"{name}: weighted counts {weighted}, reading {result}")
    assert readings["no slope"][2][2]
    assert readings["saturated quotient"][2][0] == 65535
    assert readings["saturated divisor"][1][1] - readings["saturated divisor"][1][0] > 65535
    assert readings["low count above the target"][1][0] > 2 * 16 * 4**2
    low_samples = readings["count wraps"][0][0]
    assert max(low_samples) > 1000 and min(low_samples) < 100


@pytest.mark.parametrize("name", list(CASES))
def test_rtl_gain_reader_matches_model(testbench, name):
    ratio, compare_units, gain_units, band_count = CASES[name][:4]
    window = gain_units * startup.UNIT_CYCLES
    counts = count_sequence(name)
    print(f"running the RTL gain reader on case {name}")
    codes, (done_cycle, gain_inverse, preset, failed) = run_reader(testbench, name, counts)

    # Codes at the model's cycles: low, high, then the prediction
    predicted = predicted_code(band_count, ratio, compare_units)[0]
    assert codes[:3] == list(zip(code_cycles(name), (predicted - startup.GAIN_SPAN, predicted + startup.GAIN_SPAN,
                                                     predicted)))

    # The RTL's result and its done against the model on the same samples
    _, weighted, model = model_reading(name, counts)
    print(f"weighted counts {weighted}, model {model[:3]}, RTL {(gain_inverse, preset, bool(failed))}")
    assert (gain_inverse, preset, bool(failed)) == model[:3]
    assert done_cycle == code_cycles(name)[1] + window + startup.WINDOW_DONE + model[3]
