"""TDC word decode and the TDC transfer at a corner."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hunker_tick import ngspice
from hunker_tick.lock import crossings
from hunker_tick.ngspice import log

WORD_BITS = 32
MID_CODE = 16
BUBBLE_WINDOW = 2

ROOT = Path(__file__).resolve().parents[1]
KIT = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__clkinv_2",
       "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_1"]
EDGE = 100e-12
STEP = 10e-12
WORD_LOAD = "5f"

# With `end_early` a run ends this long after the last edge that it reads: the reference's falling
# edge at the TDC pin, which lags its source by about 0.15 ns, or the sampling clock, which lags
# the reference pin by at most 1.2 ns at every corner and end
READ_MARGIN = 0.5e-9
SAMPLING_MARGIN = 2.0e-9


class DecodeError(ValueError):
    pass


def decode(bits):
    """Signed phase error n - 16 of one TDC word, with bits[k] = tdc_word[k].

    The code n is the count of ones, so a bubble next to the edge of the thermometer
    code costs nothing. A word that differs from the thermometer code of its own count
    more than BUBBLE_WINDOW places from the edge is refused: a swapped polarity or a
    reversed bus lands there.
    """
    try:
        values = [int(bit) if bit in (0, 1) else None for bit in bits]
    except TypeError:
        raise DecodeError("a TDC word is a sequence of bits") from None
    if len(values) != WORD_BITS:
        raise DecodeError(f"a TDC word has {WORD_BITS} bits, not {len(values)}")
    if None in values:
        raise DecodeError("a TDC word holds only 0 and 1")
    ones = sum(values)
    for k, bit in enumerate(values):
        if bit != (k < ones) and abs(k + 0.5 - ones) > BUBBLE_WINDOW:
            raise DecodeError(f"not a thermometer code: bit {k} is {bit} with {ones} ones")
    return ones - MID_CODE


def fit_transfer(skews, codes):
    """TDC step and zero-code skew from a record of skews and codes n.

    Skew is positive when the divided edge leads the reference edge. Saturated codes
    (0 and 32) are left out. The zero-code skew is where the straight-line fit reads
    16, which is the centre of code 16's bin. A falling transfer is refused.
    """
    skews = np.asarray(skews, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if skews.ndim != 1 or skews.shape != codes.shape:
        raise DecodeError("skews and codes must be matching lists")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(codes))):
        raise DecodeError("the transfer record holds a value that is not a number")
    inside = (codes > 0) & (codes < WORD_BITS)
    if np.count_nonzero(inside) < 4 or np.unique(codes[inside]).size < 3:
        raise DecodeError("too few unsaturated codes to fit the transfer")
    slope, intercept = np.polyfit(skews[inside], codes[inside], 1)
    if slope <= 0:
        raise DecodeError("the code falls as the divided edge moves earlier: swapped sign")
    residual = codes[inside] - (slope * skews[inside] + intercept)
    if np.sqrt(np.mean(residual ** 2)) > 1.0:
        raise DecodeError("codes stray from a straight line by more than one step rms")
    return 1 / slope, (MID_CODE - intercept) / slope


def _read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise ngspice.SimulationError(f"{path.name} has {data.shape[1]} columns, expected {len(names) + 1}")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def _deck(settings, sources, dither, stop, columns, data_file):
    vdd = settings["vdd"]
    word = " ".join(f"word{k}" for k in range(WORD_BITS - 1, -1, -1))
    loads = "\n".join(f"cw_word{k} word{k} vss {WORD_LOAD}" for k in range(WORD_BITS))
    probes = " ".join(columns)
    return f"""* TDC transfer
{ngspice.prologue(settings)}{ngspice.kit_cells(KIT)}.include {ROOT / 'spice/tdc.spice'}

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

{sources}

* TDC and its load
xtdc vdd vss ref div {dither} {word} tdc
* route to the logic's capture flop and its input
{loads}

* Solve with KLU, which halves the CPU of these runs and gives the same codes
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP} {stop}
wrdata {data_file} {probes}
.endc
.end
"""


def _reference_source(vdd, period, first):
    return f"""* reference, pulse source behind 50 ohm and two kit inverters as in the loop
vref_source ref_source 0 pulse(0 {vdd} {first} {EDGE} {EDGE} {period / 2 - EDGE} {period})
rref_source ref_source ref_drive 50
xref_inv ref_drive vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_2
xref_buf ref_b vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4
cw_ref ref vss 20f $ 150 um of met2 to the TDC, the characterizer and the logic"""


def _dither_ties(code):
    return ("xdither_tie vss vss vdd vdd dither_high dither_low sky130_fd_sc_hd__conb_1",
            " ".join("dither_high" if (code >> bit) & 1 else "dither_low" for bit in (1, 0)))


def transfer_skews(points, span, seed=1):
    """Skews of a sweep, spread evenly over +-span and visited in a fixed shuffled order."""
    skews = np.linspace(-span, span, points)
    return np.random.default_rng(seed).permutation(skews)


def transfer_record(settings, workdir, skews, name, period=6e-9, dither=0, end_early=False):
    """Run one sweep of skews and read the skew and code of each cycle after the first.

    One cycle a skew, at a cycle of `period` (shorter than the reference period, to keep the
    transient short, and long enough for the divided clock's falling edge to reset the line).
    The first cycle, at zero skew, only starts the line. The word is read at the reference's
    falling edge at the TDC pin. With `end_early` the run ends just after the last word is read,
    which leaves every time point before it as it was.
    """
    vdd = settings["vdd"]
    first = 2e-9
    skews = np.concatenate([[0.0], skews])
    corners = ["0 0"]
    for k, skew in enumerate(skews):
        rise = first + k * period - skew
        fall = rise + period / 2
        corners.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {vdd} {fall:.6e} {vdd} {fall + EDGE:.6e} 0")
    tie, dither_nodes = _dither_ties(dither)
    sources = "\n".join([
        _reference_source(vdd, period, first),
        "",
        "* divided clock, one skew a cycle, behind 50 ohm and two kit inverters as in the loop",
        "vdiv_source div_source 0 pwl(" + " ".join(corners) + ")",
        "rdiv_source div_source div_drive 50",
        "xdiv_inv div_drive vss vss vdd vdd div_b sky130_fd_sc_hd__clkinv_2",
        "xdiv_buf div_b vss vss vdd vdd div sky130_fd_sc_hd__clkinv_2",
        "",
        "* dither code",
        tie,
    ])
    columns = ["v(ref)", "v(div)"] + [f"v(word{k})" for k in range(WORD_BITS)]
    stop = first + len(skews) * period
    if end_early:
        stop = first + (len(skews) - 1) * period + period / 2 + READ_MARGIN
    data = f"{name}.txt"
    ngspice.run(_deck(settings, sources, dither_nodes, stop, columns, data), workdir, name)
    times, waves = _read_columns(Path(workdir) / data, columns)
    half = vdd / 2
    reference_rise = crossings(times, waves["v(ref)"], half, rising=True)
    reference_fall = crossings(times, waves["v(ref)"], half, rising=False)
    divided_rise = crossings(times, waves["v(div)"], half, rising=True)
    if not (reference_rise.size == divided_rise.size == len(skews)) or reference_fall.size < len(skews):
        raise ngspice.SimulationError("the transfer run lost a clock edge")

    measured, codes = [], []
    for k in range(1, len(skews)):
        sample = np.searchsorted(times, reference_fall[k])
        levels = np.array([waves[f"v(word{bit})"][sample] for bit in range(WORD_BITS)])
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise ngspice.SimulationError(f"TDC word not settled at the falling edge of cycle {k}")
        measured.append(reference_rise[k] - divided_rise[k])
        codes.append(decode(levels > half) + MID_CODE)
    return measured, codes


def measure_transfer(settings, workdir, points=24, span=500e-12, period=6e-9, dither=0, parts=1, end_early=False):
    """Sweep the divided edge against the reference and fit the TDC transfer.

    The shuffled skews are split into `parts` sweeps of their own, which run side by side.
    Returns the step and zero-code skew in ps and the record.
    """
    skews = transfer_skews(points, span)
    if not 1 <= parts <= points:
        raise ValueError(f"{points} skews cannot be split into {parts} sweeps")
    log(f"TDC transfer at {settings['name']}, dither {dither}: {points} skews over +-{span * 1e12:.0f} ps"
        + (f" in {parts} sweeps" if parts > 1 else ""))
    names = [f"tdc_transfer_d{dither}"] if parts == 1 else [f"tdc_transfer_d{dither}_{k}" for k in range(parts)]
    groups = np.array_split(skews, parts)
    with ThreadPoolExecutor(max_workers=parts) as pool:
        records = list(pool.map(lambda job: transfer_record(settings, workdir, job[0], job[1], period, dither, end_early),
                                zip(groups, names)))
    measured = [skew for record in records for skew in record[0]]
    codes = [code for record in records for code in record[1]]
    for skew, code in zip(measured, codes):
        log(f"  skew {skew * 1e12:8.1f} ps: code {code}")
    step, zero = fit_transfer(measured, codes)
    log(f"TDC step {step * 1e12:.2f} ps, zero-code skew {zero * 1e12:.1f} ps")
    return {"step_ps": step * 1e12, "zero_skew_ps": zero * 1e12,
            "skews_ps": np.array(measured) * 1e12, "codes": np.array(codes)}


def measure_dither(settings, workdir, period=3e-9, end_early=False):
    """Delay of the sampling clock behind the reference pin at dither codes 0 to 3, in ps.

    The code moves through kit buffers half a cycle away from each rising edge, as
    the logic moves it, and returns to 0 at the end to show that the readings repeat.
    With `end_early` the run ends just after the last sampling edge.
    Returns the shift of each code against code 0.
    """
    vdd = settings["vdd"]
    first = 1e-9
    codes = [0, 0, 1, 2, 3, 0]
    sources = [_reference_source(vdd, period, first), "",
               "* divided clock held low through a kit tie",
               "xdiv_tie vss vss vdd vdd div_high div sky130_fd_sc_hd__conb_1", "",
               "* dither code, moved between reference edges"]
    for bit in (1, 0):
        corners = ["0 0"]
        level = 0
        for k, code in enumerate(codes):
            new = vdd * ((code >> bit) & 1)
            if new != level:
                at = first + k * period - period / 2
                corners.append(f"{at:.6e} {level} {at + EDGE:.6e} {new}")
                level = new
        sources.append(f"vdither{bit}_source dither{bit}_source 0 pwl(" + " ".join(corners) + ")")
        sources.append(f"xdither{bit}_buf dither{bit}_source vss vss vdd vdd dither{bit} sky130_fd_sc_hd__buf_1")
    columns = ["v(ref)", "v(xtdc.ck)"]
    stop = first + len(codes) * period
    if end_early:
        stop = first + (len(codes) - 1) * period + SAMPLING_MARGIN
    deck = _deck(settings, "\n".join(sources), "dither1 dither0", stop, columns, "dither.txt")

    log(f"TDC dither at {settings['name']}")
    ngspice.run(deck, workdir, "tdc_dither")
    times, waves = _read_columns(Path(workdir) / "dither.txt", columns)
    half = vdd / 2
    reference_rise = crossings(times, waves["v(ref)"], half, rising=True)
    clock_rise = crossings(times, waves["v(xtdc.ck)"], half, rising=True)
    if reference_rise.size != len(codes) or clock_rise.size != len(codes):
        raise ngspice.SimulationError("the dither run lost a clock edge")
    # skip the first edge, which starts from the operating point
    delays = (clock_rise - reference_rise)[1:] * 1e12
    shifts = delays - delays[0]
    log(f"  sampling clock {delays[0]:.1f} ps behind the reference pin at dither 0")
    for code, shift in zip(codes[1:], shifts):
        log(f"  dither {code}: sampling edge {shift:+.2f} ps")
    if abs(shifts[-1]) > 0.5:
        raise ngspice.SimulationError(f"dither 0 moved by {shifts[-1]:.2f} ps between its two readings")
    return shifts[:4]
