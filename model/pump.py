"""Pump offset of the characterizer from a few frames of its own loop."""
import json
import os
import re
import sys
from pathlib import Path

# Set one thread before numpy loads, for the model_pump bench that runs this module alone:
# OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from hunker_tick import ngspice  # noqa: E402
from hunker_tick.lock import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 16e-9
FIRST_EDGE = 8e-9
RESET_FRAMES = 3
FRAMES = 8
FRAME_CYCLES = 4

# With C_int released at vref and tap 0, the loop runs S0, S1, then the omitted frame, S1, S0, the
# second omitted frame, S1 and S0, because a tap-0 frame adds less than a quarter of a count at every
# corner. Omissions requested in frames 2 and 5 therefore always land in frames that select S0.
OMITTED_FRAMES = (2, 5)

# C_int is read 2 ns before each CK edge, while the pump is idle
SAMPLE_LEAD = 2e-9

# Breakpoints every 80 ps over the edges that start and end the pump's pulses and over the
# comparator's decision, as in the characterizer bench, so that the replica line and the pulses
# are stepped alike in every frame
COMB_SPACING = 80e-12
COMB_WINDOW = 7e-9
COMB_SHORT = 1.6e-9
LARGEST_STEP = 4e-9

# The run stops 2 ns after the CK edge of the last frame, which lags its reference edge by less
# than 1 ns at every corner
STOP_AFTER_CK = 2e-9

KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
TABLE = "pump.txt"
VECTORS = ("v(xchr.cap)", "v(xchr.q1_b)", "v(chr_bit)", "v(xchr.omit)", "v(int_reset)")
BLOCKS = ("replica_line", "characterizer")
FIXTURE = ROOT / "benches" / "characterizer_fixture.spice"

# A frame type with fewer samples than this leaves the count step or the offset unread
LEAST_FRAMES = 2
OFFSET_LIMIT = 0.2

DECK = """* characterizer pump offset at a temperature end
{prologue}
{kit}
{blocks}

.param tref={period}
.param tfirst={first}

* timestep comb
vcomb comb 0 pwl({comb})
rcomb comb 0 1meg

* control inputs, moved 0.5 ns after a rising edge as the logic's flops would
vreset_source reset_source 0 pwl(0 {vdd} {release} {vdd} {released} 0)
vtap_source tap_source 0 0
vomit_source omit_request 0 pwl({omit})

* supplies, reference, bias, control buffers, device and capture flop, as in the characterizer bench
.include {fixture}

.save {saved}

.control
option klu
tran {largest} {stop}
rusage everything
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc
.end
"""


class PumpError(RuntimeError):
    pass


def edge(cycles):
    """Time of a rising reference edge, counted from the first."""
    return FIRST_EDGE + cycles * PERIOD


def release_edge():
    return RESET_FRAMES * FRAME_CYCLES


def stop_time(frames=FRAMES):
    """End of the run, just after the CK edge that closes the last frame read."""
    return edge(release_edge() + FRAME_CYCLES * frames) + STOP_AFTER_CK


def comb_points(frames=FRAMES):
    """PWL corners of the timestep comb over every frame up to the last CK edge read."""
    start = release_edge()
    points = [(0.0, 0.0)]
    for frame in range(frames):
        for offset, window in ((1, COMB_WINDOW), (2, COMB_WINDOW), (3, COMB_SHORT), (4, COMB_SHORT)):
            begin = edge(start + FRAME_CYCLES * frame + offset)
            for tooth in range(int(window / COMB_SPACING + 1e-9)):
                points.append((begin + tooth * COMB_SPACING, 1e-3 * (tooth % 2)))
    points.append((stop_time(frames), 0.0))
    return points


def omission_points(vdd, omitted=OMITTED_FRAMES):
    """PWL corners of the omission requests, each held from edge 4j - 2 to 4j + 2 after the release."""
    start = release_edge()
    points = [(0.0, 0.0)]
    for frame in omitted:
        for cycles, level in ((FRAME_CYCLES * frame - 2, vdd), (FRAME_CYCLES * frame + 2, 0.0)):
            at = edge(start + cycles) + 0.5e-9
            points += [(at, vdd - level), (at + 0.1e-9, level)]
    return points


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def deck(settings, frames=FRAMES):
    """Deck of one short reading at tap 0 with two omissions, at the temperature of the settings' header."""
    vdd = settings["vdd"]
    release = edge(release_edge()) + 0.5e-9
    texts = [DECK, FIXTURE.read_text()] + [(ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS]
    probe = ("v(temperature_probe)",) if "temperature_probe" in Path(settings["header"]).read_text() else ()
    kit = sorted({cell.lower() for text in texts for cell in KIT_CELL.findall(text)})
    return DECK.format(
        prologue=ngspice.prologue(settings).rstrip(), kit=ngspice.kit_cells(kit).rstrip(),
        blocks="\n".join(f".include {ROOT}/spice/{block}.spice" for block in BLOCKS),
        vdd=vdd, comb=pwl(comb_points(frames)), first=FIRST_EDGE, period=PERIOD, fixture=FIXTURE,
        release=f"{release:.6e}", released=f"{release + 0.1e-9:.6e}", omit=pwl(omission_points(vdd)),
        vectors=" ".join(VECTORS), saved=" ".join(VECTORS + probe), largest=LARGEST_STEP,
        stop=f"{stop_time(frames):.6e}", table=TABLE)


def read_table(path):
    """Columns of the run's wrdata table by vector name."""
    return ngspice.read_named_table(path, ("time",) + VECTORS, error=PumpError, lower=True)


def frame_steps(table, vdd, frames=FRAMES):
    """Step of C_int in each frame of the reading, and whether the frame took S0, S1 or an omission.

    Frame j runs from 2 ns before CK edge j - 1 to 2 ns before CK edge j, so every frame holds one
    decision's kickback, both pump pulses and the falling CK edge. Frame 0 has no decision before it
    and is left out.
    """
    times = table["time"]
    half = vdd / 2
    released = crossings(times, table["v(int_reset)"], half, rising=False)
    if released.size != 1:
        raise PumpError(f"int_reset falls {released.size} times, not once")
    decisions = crossings(times, table["v(xchr.q1_b)"], half, rising=True)
    decisions = decisions[decisions > released[0]]
    if decisions.size < frames:
        raise PumpError(f"{decisions.size} CK edges after the release, fewer than the {frames} frames")
    decisions = decisions[:frames]
    if np.any(np.abs(np.diff(decisions) - FRAME_CYCLES * PERIOD) > 0.1 * PERIOD):
        raise PumpError("the CK edges are not one frame apart")

    # Read C_int before each decision and the selection in the middle of each frame's S0 pulse
    levels = np.interp(decisions - SAMPLE_LEAD, times, table["v(xchr.cap)"])
    middle = decisions[1:] - 2.5 * PERIOD
    bits = np.interp(middle, times, table["v(chr_bit)"]) > half
    omits = np.interp(middle, times, table["v(xchr.omit)"]) > half
    kinds = np.where(bits, "s1", np.where(omits, "omitted", "s0"))
    return np.diff(levels), kinds


def offset_counts(steps, kinds):
    """Pump offset c and the count step from the steps of C_int in S0, S1 and omitted frames.

    With charges Q0, Q1 and Qw of the three kinds of frame, a reading follows y = Q0/u + w (Qw - Q0)/u
    with u = Q0 - Q1, so the calibration's offset a + b - 1 is c = Qw/u - 1, independent of the delay.
    """
    steps = np.asarray(steps, dtype=float)
    kinds = np.asarray(kinds)
    means = {}
    for kind in ("s0", "s1", "omitted"):
        chosen = steps[kinds == kind]
        if chosen.size < LEAST_FRAMES:
            raise PumpError(f"{chosen.size} frames of kind {kind}, fewer than {LEAST_FRAMES}")
        means[kind] = float(np.mean(chosen))
    count = means["s0"] - means["s1"]
    if not count > 0:
        raise PumpError(f"an S0 frame steps C_int by {means['s0'] * 1e3:.2f} mV and an S1 frame by "
                        f"{means['s1'] * 1e3:.2f} mV: the count has the wrong sign")
    offset = means["omitted"] / count - 1
    delay = means["s0"] / count - offset
    if abs(offset) > OFFSET_LIMIT or not 0 < delay < 0.5:
        raise PumpError(f"offset {offset:.4f} counts and tap-0 delay {delay:.4f} of T_ref are not a pump's")
    return {"offset_counts": offset, "count_v": count, "tap0_fraction": delay,
            "frames": {kind: int(np.sum(kinds == kind)) for kind in ("s0", "s1", "omitted")}}


def reduce(path, vdd, frames=FRAMES):
    """Pump offset from the run's table."""
    steps, kinds = frame_steps(read_table(path), vdd, frames)
    return offset_counts(steps, kinds)


def run(settings, workdir, name="pump"):
    """Run the reading at the settings' temperature; returns the figures and the ngspice log."""
    workdir = Path(workdir)
    _, text = ngspice.run(deck(settings), workdir, name)
    figures = reduce(workdir / TABLE, settings["vdd"])
    return figures, text


def main():
    from model import measure

    settings = ngspice.corner()
    workdir = settings["dir"] / "pump_work"
    offsets = measure.pump_offsets(settings, workdir)
    for end, value in offsets.items():
        print(f"offset_counts_{'m' if end < 0 else ''}{abs(end)} = {value:.6g}", flush=True)
    path = settings["dir"] / "pump_offsets.json"
    path.write_text(json.dumps({"corner": settings["name"], "offset_counts": {str(end): value for end, value in offsets.items()}},
                               indent=1) + "\n")
    ngspice.log(f"pump offsets written to {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero status
        ngspice.log(f"pump offset bench failed: {type(error).__name__}: {error}")
        sys.exit(1)
