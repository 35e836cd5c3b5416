"""Known-answer test of the loop filter: the RTL against the model on one error sequence."""
import subprocess
from pathlib import Path

import numpy as np

from model import filter as loop_filter

ROOT = Path(__file__).resolve().parents[1]
SEED = 20261222
TYPICAL = (2621, 16, 13653, 8847, 524)

# Normalisations in turn: typical, doubled step, a short ratio with a large integral gain, the largest registers
NORMALISATIONS = [TYPICAL, (5242, 16, 13653, 8847, 524), (983, 14, 7800, 12000, 8191), (65535, 31, 65535, 65535, 65535)]


def vectors():
    """Cycles of (preset, preset code, enable, shaping, step, ratio, gain, K_p, K_i, error, slip fast, slip slow)."""
    random = np.random.default_rng(SEED)
    rows = []

    def run(cycles, normalisation, shaping=1, errors=None, enable=1, slips=0.0):
        for k in range(cycles):
            error = int(errors[k]) if errors is not None else int(np.clip(round(random.normal(0, 8)), -67, 64))
            fast = slow = 0
            if random.random() < slips:
                fast, slow = (1, 0) if random.random() < 0.5 else (0, 1)
                fast, slow = (fast, slow) if random.random() < 0.8 else (1, 1)
            rows.append((0, 0, enable, shaping) + normalisation + (error, fast, slow))

    def preset(code, normalisation):
        rows.append((1, code, 1, 1) + normalisation + (0, 0, 0))

    # Hold, then track with shaping and slips, then round
    run(20, TYPICAL, enable=0)
    preset(500, TYPICAL)
    run(400, TYPICAL, slips=0.02)
    run(200, TYPICAL, shaping=0, slips=0.02)
    run(50, TYPICAL, enable=0)

    # Change the normalisation while tracking
    for normalisation in NORMALISATIONS[1:] + [TYPICAL]:
        preset(int(random.integers(100, 900)), normalisation)
        run(300, normalisation, slips=0.01)

    # Drive the code to both ends and back
    run(1500, TYPICAL, errors=[-64] * 1500)
    run(1500, TYPICAL, errors=[64] * 1500)
    run(60, TYPICAL, errors=[-67] * 60)
    preset(3, TYPICAL)
    run(40, TYPICAL, errors=[40] * 40)
    preset(1020, TYPICAL)
    run(40, TYPICAL, errors=[-40] * 40)
    return rows


def rtl_results(rows, folder):
    source = folder / "vectors.txt"
    results = folder / "results.txt"
    source.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    image = folder / "kat.vvp"
    files = [ROOT / "tests/rtl/loop_filter_kat_tb.sv", ROOT / "rtl/loop_filter.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(f) for f in files], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={source}", f"+results={results}"],
                         capture_output=True, text=True, check=True)
    print(run.stdout.strip())
    assert "ERROR" not in run.stdout
    lines = results.read_text().split("\n")
    parsed = [tuple(int(field) for field in line.split()) for line in lines if line.strip()]
    assert len(parsed) == len(rows), "the testbench wrote a result for every vector"
    assert all(len(line) == 5 for line in parsed)
    return parsed


def test_filter_matches_model(tmp_path):
    rows = vectors()
    print(f"running {len(rows)} cycles through the RTL filter")
    results = rtl_results(rows, tmp_path)

    # Replay the sequence in the model with the scales the RTL held before each edge
    print("replaying the sequence in the model")
    scales = loop_filter.scales(*TYPICAL)
    model = loop_filter.Filter(*scales, shaping=False)
    model.preset(512)
    shaping, stable, mismatches, checked_scales, saturated_top, saturated_bottom = 0, 0, [], 0, 0, 0
    for k, (row, result) in enumerate(zip(rows, results)):
        model.prop_scale, model.int_scale = scales
        model.direct_scale = loop_filter.direct_scale(*scales)
        model.shaping = bool(shaping)
        preset, code, enable, shaping_next, *normalisation = row[:9]
        error, fast, slow = row[9:]
        if preset:
            model.preset(code)
        elif enable:
            model.update(64 if fast else -64 if slow else error)
        shaping = shaping_next

        fine_code, integrator, prop_scale, int_scale, normalised = result
        if (fine_code, integrator) != (model.code, model.integrator):
            mismatches.append((k, fine_code, model.code, integrator, model.integrator))
        saturated_top += model.code == 1023
        saturated_bottom += model.code == 0

        # Check the scales once the inputs have held for the pipeline's length
        stable = stable + 1 if k and tuple(rows[k - 1][4:9]) == tuple(normalisation) else 0
        if stable >= 8:
            assert normalised == 1
            assert (prop_scale, int_scale) == loop_filter.scales(*normalisation), f"scales at cycle {k}"
            checked_scales += 1
        scales = (prop_scale, int_scale)

    for k, got, want, got_integrator, want_integrator in mismatches[:10]:
        print(f"cycle {k}: RTL code {got} integrator {got_integrator}, model {want} and {want_integrator}")
    print(f"{len(mismatches)} mismatches in {len(rows)} cycles, scales checked in {checked_scales}, "
          f"{saturated_top} cycles at the top and {saturated_bottom} at the bottom")
    assert not mismatches
    assert checked_scales > 1000 and saturated_top > 100 and saturated_bottom > 100


def test_decode_matches_model(tmp_path):
    random = np.random.default_rng(SEED + 1)
    words = []
    for _ in range(4000):
        ones = int(random.integers(0, 33))
        word = (1 << ones) - 1
        for _ in range(int(random.integers(0, 4))):
            near = int(np.clip(ones + random.integers(-3, 4), 0, 31)) if random.random() < 0.8 else int(random.integers(0, 32))
            word ^= 1 << near
        words.append((word, int(random.integers(0, 4))))
    source, results, image = tmp_path / "words.txt", tmp_path / "decoded.txt", tmp_path / "decode.vvp"
    source.write_text("".join(f"{word:08x} {dither}\n" for word, dither in words))
    print(f"decoding {len(words)} words in the RTL")
    files = [ROOT / "tests/rtl/tdc_decode_kat_tb.sv", ROOT / "rtl/tdc_decode.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(f) for f in files], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={source}", f"+results={results}"],
                         capture_output=True, text=True, check=True)
    assert "ERROR" not in run.stdout
    decoded = [tuple(int(field) for field in line.split()) for line in results.read_text().split("\n") if line.strip()]
    assert len(decoded) == len(words)
    mismatches = [(word, dither, got) for (word, dither), got in zip(words, decoded)
                  if got != tuple(int(value) for value in loop_filter.decode(word, dither))]
    bubbled = sum(word not in [(1 << ones) - 1 for ones in range(33)] for word, _ in words)
    print(f"{len(mismatches)} mismatches in {len(words)} words, {bubbled} with bubbles")
    for word, dither, got in mismatches[:10]:
        print(f"word {word:08x} dither {dither}: RTL {got}, model {loop_filter.decode(word, dither)}")
    assert not mismatches and bubbled > 2000
