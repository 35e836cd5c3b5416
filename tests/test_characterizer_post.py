# Characterizer bench figures from a synthetic run folder
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hunker_tick import dsm
from test_dsm import loop_record, write_record

POST = Path(__file__).resolve().parent.parent / "benches" / "characterizer_post.py"
PERIOD = 16e-9
FIXED, LINE, MISMATCH, FRAMES = 0.0825, 0.08, -0.01, 32


def load_post():
    spec = importlib.util.spec_from_file_location("characterizer_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, names, columns):
    rows = zip(*columns)
    lines = [" ".join(["index"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in (number, *row)) for number, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, swap_taps=False, excursion=(0.04, 0.05, 0.045, 0.03)):
    records = [
        loop_record(FIXED, FRAMES, MISMATCH),
        loop_record(FIXED + LINE, FRAMES, MISMATCH, start=0.88),
        loop_record(FIXED, FRAMES, MISMATCH, every=8),
        loop_record(FIXED, FRAMES, MISMATCH, every=2),
    ]
    write_record(folder / "characterizer_frames.txt", records)
    tap0 = np.full(FRAMES, 1.2e-9)
    tap32 = tap0 + LINE * PERIOD
    direct = np.concatenate([tap32, tap0] if swap_taps else [tap0, tap32])
    write_table(folder / "characterizer_direct.txt", ["delay"], [direct])
    write_table(folder / "characterizer_readings.txt", ["excursion", "current"],
                [np.array(excursion), np.full(4, 150e-6)])
    (folder / "run.log").write_text("Total analysis time (seconds) = 812.5\n")


def test_figures_of_a_known_line(tmp_path):
    print("reading a synthetic run with 32 stages of 0.08 T_ref")
    run_folder(tmp_path)
    figures = load_post().figures(tmp_path)
    assert figures["direct_ps"] == pytest.approx(LINE * PERIOD * 1e12, rel=1e-6)
    assert figures["reading_ps"] == pytest.approx(LINE * PERIOD * 1e12, rel=2e-3)
    assert figures["reading_error_pct"] < 0.2
    assert figures["cal_offset"] == pytest.approx(MISMATCH * 100, abs=0.2)
    assert figures["cal_gain"] == pytest.approx(1.0, abs=5e-3)
    assert figures["vcap_excursion_mv"] == pytest.approx(50.0)
    assert figures["supply_ua"] == pytest.approx(150.0)
    assert figures["cpu_s"] == pytest.approx(812.5)
    assert figures["clipped_readings"] == 0


@pytest.mark.parametrize("excursion", [(0.07, 0.05, 0.045, 0.03), (0.03, 0.045, 0.05, 0.07)])
def test_largest_excursion_is_reported(tmp_path, excursion):
    print(f"reading a run with excursions {excursion}")
    run_folder(tmp_path, excursion=excursion)
    assert load_post().figures(tmp_path)["vcap_excursion_mv"] == pytest.approx(70.0)


def test_swapped_taps_fail(tmp_path):
    print("reading a run whose direct taps are swapped")
    run_folder(tmp_path, swap_taps=True)
    with pytest.raises(dsm.RecordError):
        load_post().figures(tmp_path)


@pytest.mark.parametrize("name", ["characterizer_frames.txt", "characterizer_direct.txt",
                                  "characterizer_readings.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    print(f"reading a run without {name}")
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(dsm.RecordError):
        load_post().figures(tmp_path)


def test_run_log_without_time_fails(tmp_path):
    print("reading a run log that holds no analysis time")
    run_folder(tmp_path)
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(dsm.RecordError):
        load_post().figures(tmp_path)
