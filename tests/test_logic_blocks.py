"""Directed Icarus tests of the top-level logic, the divided counter and the characterizer controller."""
import re
import subprocess
from pathlib import Path

import pytest

from hunker_tick import dsm

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^checks (\d+) failures (\d+)$", re.MULTILINE)
VERDICT = re.compile(r"^verdict good (\d) out_of_range (\d) calibration_failed (\d) step (\d+)$", re.MULTILINE)
COUNTS = re.compile(r"^counts (\d+) (\d+) (\d+) (\d+) (\d+) (\d+) frames (\d+)$", re.MULTILINE)
READING = re.compile(r"^reading (\d) tap (\d) ones (\d+) omitted (\d+) model_ones (\d+) model_omitted (\d+) requests (\d+)$",
                     re.MULTILINE)
LIMIT = 1.0 / 16.0


def simulate(testbench, sources, tmp_path, plusargs=()):
    image = tmp_path / "testbench.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/rtl" / testbench)]
    command += [str(ROOT / "rtl" / source) for source in sources]
    print(f"compiling {testbench}")
    subprocess.run(command, check=True)
    print(f"running {testbench} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True,
                            check=True, timeout=600)
    print(result.stdout)
    return result.stdout


def summary(text):
    match = SUMMARY.search(text)
    if not match:
        raise ValueError("testbench printed no summary")
    return int(match.group(1)), int(match.group(2))


def verdicts(text):
    """Verdicts of the controller with the six counts that led to each."""
    found = [(tuple(int(v) for v in verdict.groups()), tuple(int(v) for v in counts.groups()))
             for verdict, counts in zip(VERDICT.finditer(text), COUNTS.finditer(text))]
    if not found:
        raise ValueError("testbench printed no verdict")
    return found


def expected(counts):
    """The same verdict from the calibration arithmetic of the delta-sigma readings."""
    ones_low, omitted_low, ones_high, omitted_high, ones_tap0, ones_tap32, frames = counts
    low = dsm.Reading(ones=ones_low, frames=frames, residue=0.0, omitted=omitted_low)
    high = dsm.Reading(ones=ones_high, frames=frames, residue=0.0, omitted=omitted_high)
    tap0 = dsm.Reading(ones=ones_tap0, frames=frames, residue=0.0, omitted=0)
    tap32 = dsm.Reading(ones=ones_tap32, frames=frames, residue=0.0, omitted=0)
    calibration = dsm.calibrate(low, high)
    gain = dsm.calibration_gain(tap0, calibration)
    step = dsm.line_fraction(tap0, tap32, calibration) / 32.0 * 2**20
    calibrated = abs(calibration.offset) <= LIMIT and abs(gain - 1.0) <= LIMIT
    in_range = 983 <= step <= 5898
    return calibrated, in_range, step, calibration.offset, gain


def test_parsers_require_their_lines():
    with pytest.raises(ValueError):
        summary("ok   band\n")
    with pytest.raises(ValueError):
        verdicts("reading 0 tap 0 ones 1 omitted 0 model_ones 1 model_omitted 0 requests 0\n")
    text = "verdict good 1 out_of_range 0 calibration_failed 0 step 2624\ncounts 179 128 298 256 59 141 frames 1024\n"
    assert verdicts(text) == [((1, 0, 0, 2624), (179, 128, 298, 256, 59, 141, 1024))]


def test_expected_verdict_known_answer():
    # 40 ps a stage, tap 0 at 0.07 of the period and no offset: y = 0.07 + w 0.93
    calibrated, in_range, step, offset, gain = expected((int(1024 * (0.07 + 0.125 * 0.93)), 128,
                                                         int(1024 * (0.07 + 0.25 * 0.93)), 256, 72, 154, 1024))
    assert calibrated and in_range
    assert step == pytest.approx(82 / 1024 / 32 * 2**20)
    assert abs(offset) < 0.01
    # A 10% offset fails the calibration
    calibrated, *_ = expected((int(1024 * (0.17 + 0.125 * 0.93)), 128, int(1024 * (0.17 + 0.25 * 0.93)), 256, 174, 256, 1024))
    assert not calibrated


def test_top_level(tmp_path):
    text = simulate("logic_top_tb.sv", sorted(p.name for p in (ROOT / "rtl").glob("*.sv")), tmp_path)
    checks, failures = summary(text)
    assert failures == 0
    assert checks >= 60


def test_lock_detect(tmp_path):
    text = simulate("lock_detect_tb.sv", ["lock_detect.sv"], tmp_path)
    checks, failures = summary(text)
    assert failures == 0
    assert checks >= 12


def test_divided_counter(tmp_path):
    """The look-ahead counter counts like a plain one through five wraps, and its synchronised count and step follow."""
    text = simulate("divided_counter_tb.sv", ["divided_counter.sv"], tmp_path)
    checks, failures = summary(text)
    assert failures == 0
    assert checks >= 7000


CASES = {
    "nominal": ((), (1, 0, 0)),
    "pump offset 10%": (("+offset=0.1",), (0, 0, 1)),
    "100 ps a stage": (("+stage=0.00625",), (0, 1, 0)),
    "10 ps a stage": (("+stage=0.000625",), (0, 1, 0)),
    "tap 0 late": (("+tap0=0.3", "+offset=0.02"), (1, 0, 0)),
}


@pytest.mark.parametrize("case", CASES)
def test_characterizer_control(case, tmp_path):
    plusargs, flags = CASES[case]
    text = simulate("characterizer_control_tb.sv", ["characterizer_control.sv", "serial_multiplier.sv"], tmp_path, plusargs)
    assert "FAIL" not in text
    assert "misplaced requests 0" in text

    # Count every omission that took effect and keep the count owed bounded
    for match in READING.finditer(text):
        setting, tap, ones, omitted, model_ones, model_omitted, requests = (int(v) for v in match.groups())
        assert (ones, omitted) == (model_ones, model_omitted)
        frames = 1024
        if setting == 0:
            assert omitted == (frames - 1 + 7) // 8
        elif setting == 1:
            assert omitted == (frames - 1 + 3) // 4
        else:
            assert omitted == 0 and requests == 0
        assert tap == (setting == 3)

    # Agree with the calibration arithmetic of the readings
    found = verdicts(text)
    assert len(found) == 2
    for (good, out_of_range, calibration_failed, step), counts in found:
        assert (good, out_of_range, calibration_failed) == flags
        calibrated, in_range, step_expected, offset, gain = expected(counts)
        print(f"{case}: step {step} (expected {step_expected:.1f}), offset {offset:.4f}, cal_gain {gain:.4f}")
        assert calibrated == (not calibration_failed)
        assert in_range == (not out_of_range)
        if in_range:
            assert step == round(step_expected)
