"""Block measurements of the model's parameters at one corner."""
import importlib.util
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hunker_tick import loop_deck, ngspice, tdc
from hunker_tick.lock import crossings
from hunker_tick.ngspice import log
from model import pump
from model import bands as band_law
from model.parameters import BAND_CODES, BANDS, TEMPERATURES

ROOT = Path(__file__).resolve().parents[1]

TARGETS = band_law.TARGETS
MID_CODE = band_law.MID_CODE
CURVE_CODES = (0, 171, 341, 512, 683, 853, 1023)
TRANSFER_POINTS = 8

# ngspice runs at once: the oscillator chains of both temperature ends and one TDC or pump reading
PARALLEL_RUNS = 3

# The starving gates take about 14 ns to settle after a jump across the fine range and about
# 10 ns after a step of a sixth of it, while a band change at a fixed code settles within one
# or two periods. Single periods alternate by up to 8 ps in these runs, so a frequency is taken
# over an even number of periods. Each window is sized from the expected period of its point,
# with a margin for the drift between the two temperature ends.
CODE_EDGE = 100e-12
BAND_CODE_SETTLE = 14e-9
CURVE_CODE_SETTLE = 10e-9
BAND_SETTLE_PERIODS = 1.5
BAND_PERIODS = 2
CURVE_PERIODS = 4
PERIOD_MARGIN = 1.1

GRAY_ORDER = [band ^ (band >> 1) for band in range(BANDS)]

# Expected period at codes 0 and 1023 against mid-code, at least as long as at any corner
CODE_PERIOD_RATIO = {0: 1.45, 1023: 0.95}


# Prescan at each end: the end bands at mid-code, which size the windows of the others
PRESCAN = ((0, MID_CODE), (BANDS - 1, MID_CODE))


def slowest_period(band, code):
    """A period at least as long as any corner's at a band and code, for the prescan's windows."""
    return 2.9e-9 * (0.3 + 0.7 * band / (BANDS - 1)) * (1 - 0.2 * code / 1023)


TEMPERATURE_PROBE = """* temperature actually used
btemperature_probe temperature_probe 0 v=temper
rtemperature_probe temperature_probe 0 1meg
.meas tran temperature_used find v(temperature_probe) at=1e-10
"""

SCAN_DECK = """* DCO stepped through bands and codes
{prologue}
{fixture}
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
{sources}
xdco vdd 0 vdd_aux {band} {fine} ibias_n ibias_p clk_out div_in dco_fixture
cw_div_in div_in 0 10f $ divider input, its first inverter and 20 um of wire
.ic v(xdco.xcore.n1)=0
.option {options}
.control
tran {step} {stop} 0 {step}
wrdata {data} v(clk_out)
.endc
.end
"""

LINES_BENCH = ROOT / "benches/lines.sp"
LINES_FIGURES = ("tdc_step_ps", "replica_step_ps", "replica_tap0_ps", "replica_tap32_ps")


class MeasurementError(RuntimeError):
    pass


def loop_bench():
    """The loop bench module, whose oscillator fixture handling the scans share."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def at_temperature(settings, temperature, workdir):
    """Corner settings whose header sets a temperature end after the corner's own header."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / f"header_{temperature}.spice"
    header.write_text(f".include {settings['header']}\n.temp {temperature}\n{TEMPERATURE_PROBE}")
    return dict(settings, header=header, temp=float(temperature))


def check_temperature(text, temperature, what):
    """Refuse a run whose log does not show the temperature end."""
    found = re.findall(r"^temperature_used\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{what}: the log shows no temperature")
    if any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise MeasurementError(f"{what}: ngspice ran at {found[0]} C, not {temperature} C")


def check_logs(workdir, temperature):
    """Check the temperature in every ngspice log of a folder."""
    logs = sorted(Path(workdir).glob("*.log"))
    if not logs:
        raise MeasurementError(f"no ngspice log in {workdir}")
    for path in logs:
        check_temperature(path.read_text(errors="replace"), temperature, path.name)


def pwl_bits(name, width, values, starts, vdd):
    """PWL sources behind 1 kOhm that step a code through a list of windows."""
    lines = []
    for bit in range(width):
        corners = [f"0 {vdd * ((values[0] >> bit) & 1)}"]
        for k in range(1, len(values)):
            old, new = vdd * ((values[k - 1] >> bit) & 1), vdd * ((values[k] >> bit) & 1)
            if old != new:
                at = starts[k]
                corners.append(f"{at:.6e} {old} {at + CODE_EDGE:.6e} {new}")
        lines.append(f"v{name}{bit} {name}{bit}_source 0 pwl(" + " ".join(corners) + ")")
        lines.append(f"r{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return "\n".join(lines)


def per_point(value, points):
    """A setting given once or for each point, as one value a point."""
    values = list(value) if isinstance(value, (list, tuple)) else [value] * len(points)
    if len(values) != len(points):
        raise ValueError(f"{len(values)} settings for {len(points)} points")
    return values


def windows(points, period, periods, code_settle, settle_periods=BAND_SETTLE_PERIODS):
    """Start of every window and the settling time in it, from the expected period of each point."""
    periods, settle_periods = per_point(periods, points), per_point(settle_periods, points)
    starts, settles = [0.0], []
    for k, (band, code) in enumerate(points):
        expected = PERIOD_MARGIN * period(band, code)
        code_moved = k == 0 or points[k - 1][1] != code
        settle = code_settle if code_moved else settle_periods[k] * expected
        settles.append(settle)
        starts.append(starts[-1] + settle + (periods[k] + 1) * expected)
    return starts, settles


def window_frequencies(times, wave, half, starts, settles, periods):
    """Frequency over the first whole periods after each window's settling time."""
    edges = crossings(times, wave, half, rising=True)
    counts = per_point(periods, starts[:-1])
    result = []
    for k in range(len(starts) - 1):
        inside = edges[(edges >= starts[k] + settles[k]) & (edges <= starts[k + 1])]
        if inside.size < counts[k] + 1:
            raise MeasurementError(f"window {k} holds {inside.size} rising edges, fewer than {counts[k] + 1}")
        result.append(counts[k] / (inside[counts[k]] - inside[0]))
    return result


def scan(settings, bench, points, workdir, name, period, periods, code_settle, settle_periods=BAND_SETTLE_PERIODS):
    """Frequencies of (band, code) points in one transient, one window each."""
    vdd = settings["vdd"]
    bands = [band for band, _ in points]
    codes = [code for _, code in points]
    starts, settles = windows(points, period, periods, code_settle, settle_periods)
    sources = pwl_bits("band", loop_deck.BAND_BITS, bands, starts, vdd) + "\n" + \
        pwl_bits("fine", loop_deck.FINE_BITS, codes, starts, vdd)
    data = f"{name}.txt"
    deck = SCAN_DECK.format(
        prologue=bench.dco_prologue, fixture=bench.fixture, vdd=vdd, sources=sources,
        band=loop_deck.bus("band", loop_deck.BAND_BITS), fine=loop_deck.bus("fine", loop_deck.FINE_BITS),
        step=loop_deck.MAX_STEP, stop=starts[-1], options=loop_deck.OPTIONS, data=data)
    _, text = ngspice.run(deck, workdir, name)
    check_temperature(text, settings["temp"], name)
    table = np.loadtxt(Path(workdir) / data, ndmin=2)
    frequencies = window_frequencies(table[:, 0], table[:, 1], vdd / 2, starts, settles, periods)
    log(f"  {name} at {settings['temp']:g} C: {len(points)} points, {starts[-1] * 1e9:.0f} ns, "
        f"{ngspice.run_cpu(text):.0f} s of CPU")
    return dict(zip(points, frequencies))


def by_code(bands, codes):
    """Visit order that holds each code over all bands, reversing the bands at every other code."""
    order = []
    for k, code in enumerate(codes):
        order += [(band, code) for band in (bands if k % 2 == 0 else bands[::-1])]
    return order


def replica(settings, workdir, name):
    """Stage delays of the TDC line and the replica, from the lines bench at this temperature."""
    text = LINES_BENCH.read_text()
    body = text.split("\n", 1)[1].replace("{vdd}", str(settings["vdd"])).replace("../spice/", f"{ROOT}/spice/")
    kit = sorted({cell.lower() for cell in loop_deck.KIT_CELL.findall(body)})
    deck = "* lines bench at a temperature end\n" + ngspice.prologue(settings) + ngspice.kit_cells(kit) + body
    figures, text = ngspice.run(deck, workdir, name)
    check_temperature(text, settings["temp"], name)
    missing = [figure for figure in LINES_FIGURES if figure not in figures]
    if missing:
        raise MeasurementError(f"{name} printed no {', '.join(missing)}")
    return figures


def pump_offset(settings, workdir):
    """Pump offset c in counts at one temperature end, from a short reading of the characterizer."""
    try:
        figures, text = pump.run(settings, workdir)
    except pump.PumpError as error:
        raise MeasurementError(f"pump offset at {settings['temp']:g} C: {error}") from None
    check_temperature(text, settings["temp"], "pump")
    log(f"  {settings['temp']:g} C: pump offset {figures['offset_counts'] * 100:.2f}% of a count, count step "
        f"{figures['count_v'] * 1e3:.1f} mV, tap-0 reading {figures['tap0_fraction']:.4f}, "
        f"{ngspice.run_cpu(text):.0f} s of CPU")
    return figures["offset_counts"]


def pump_offsets(settings, workdir):
    """Pump offset at both temperature ends, one run after the other."""
    workdir = Path(workdir)
    return {end: pump_offset(at_temperature(settings, end, workdir / f"t{end}"), workdir / f"t{end}")
            for end in TEMPERATURES}


def run_cpu(folder, names):
    """CPU seconds of the ngspice runs of a folder whose logs are named."""
    return sum(ngspice.run_cpu(Path(folder, f"{name}.log").read_text(errors="replace")) for name in names)


def gray_sorted(bands):
    return sorted(bands, key=GRAY_ORDER.index)


class BandSet:
    """Band table of both temperature ends, read side by side.

    Each end's worker calls run(end). Every band is read at mid-code, which is all that the band
    search's probes use, in windows sized from a prescan of the end bands. The ends then agree on
    the bands nearest the targets at either end and their neighbours, and each end reads those at
    codes 1023 and 0. meeting is a barrier of the two workers.
    """

    def __init__(self, ends, benches, folders, meeting):
        self.ends, self.benches, self.folders, self.meeting = ends, benches, folders, meeting
        self.mid = {}
        self.runs = {end: [] for end in ends}

    def run(self, end):
        """Band table of one end, and the bands read at every code."""
        settings, bench, folder = self.ends[end], self.benches[end], self.folders[end]
        values = scan(settings, bench, list(PRESCAN), folder, "prescan", slowest_period, BAND_PERIODS, BAND_CODE_SETTLE)
        ends = [1 / values[point] for point in PRESCAN]
        period = lambda band, code: ends[0] + (ends[1] - ends[0]) * band / (BANDS - 1)  # noqa: E731
        points = [(band, MID_CODE) for band in GRAY_ORDER if band not in band_law.END_BANDS]
        values.update(scan(settings, bench, points, folder, "bands", period, BAND_PERIODS, BAND_CODE_SETTLE))
        self.runs[end] += ["prescan", "bands"]
        self.mid[end] = [values[(band, MID_CODE)] for band in range(BANDS)]
        self.meeting.wait()

        # Read the bands near the targets at both ends at the fine range's ends
        chosen = band_law.needed({other: [[0, value, 0] for value in mid] for other, mid in self.mid.items()})
        if end == TEMPERATURES[0]:
            log(f"bands read at every code: {sorted(chosen)}")
        outer = gray_sorted(chosen)
        period = lambda band, code: CODE_PERIOD_RATIO[code] / self.mid[end][band]  # noqa: E731
        values = scan(settings, bench, by_code(outer[::-1], [1023, 0]), folder, "codes", period, BAND_PERIODS,
                      BAND_CODE_SETTLE)
        self.runs[end].append("codes")
        full = {band: [values[(band, 0)], self.mid[end][band], values[(band, 1023)]] for band in chosen}
        return band_law.table(self.mid[end], full), sorted(chosen)


def band_curves(settings, bench, folder, table, serving):
    """Curves of the serving bands at one temperature end, at the codes the band table lacks."""
    between = [code for code in CURVE_CODES if code not in BAND_CODES]
    period = lambda band, code: 1 / np.interp(code, BAND_CODES, table[band])  # noqa: E731
    values = scan(settings, bench, by_code(serving, between), folder, "curves", period, CURVE_PERIODS,
                  CURVE_CODE_SETTLE)
    values.update({(band, code): table[band][k] for band in serving for k, code in enumerate(BAND_CODES)})
    return {str(band): {"codes": list(CURVE_CODES), "freq": [values[(band, code)] for code in CURVE_CODES]}
            for band in serving}


def lines_and_tdc(settings, folder):
    """TDC transfer and dither shifts, and the stage delays of both lines, at one temperature end."""
    end = settings["temp"]
    transfer = tdc.measure_transfer(settings, folder / "tdc", points=TRANSFER_POINTS, end_early=True)
    shifts = tdc.measure_dither(settings, folder / "tdc", end_early=True)
    check_logs(folder / "tdc", end)
    lines = replica(settings, folder / "lines", "lines")
    step = transfer["step_ps"] * 1e-12
    log(f"  {end:g} C: TDC step {step * 1e12:.2f} ps, zero skew {transfer['zero_skew_ps']:.1f} ps, "
        f"dither {[round(float(shift) * 1e-12 / step, 3) for shift in shifts]} steps, "
        f"replica stage {lines['replica_step_ps']:.2f} ps")
    return ({"step_s": step, "zero_skew_s": transfer["zero_skew_ps"] * 1e-12,
             "dither_shift_steps": [float(shift) * 1e-12 / step for shift in shifts]},
            {"stage_s": lines["replica_step_ps"] * 1e-12, "fixed_delay_s": lines["replica_tap0_ps"] * 1e-12,
             "line_stage_s": lines["tdc_step_ps"] * 1e-12},
            lines["replica_step_ps"] / lines["tdc_step_ps"] - 1)


def measure(settings, workdir, generated_by, parallel=PARALLEL_RUNS, after_curves=None):
    """Every block measurement of the model at the corner; returns the parameter set and a future.

    Up to `parallel` ngspice runs go at once, and each part's CPU is summed from its own runs. The
    two ends' oscillator chains (band table, then the curves of the bands that serve either end)
    start first and meet between their steps. The pump offset is read once, at the corner's own
    temperature. after_curves(params), if given, is then called in the first end's worker and can
    run the oscillator's own decks there while the TDC and pump readings go on. The future holds what it returned and may still be running.
    """
    if parallel < len(TEMPERATURES):
        raise ValueError(f"the two temperature ends scan side by side, so they need {len(TEMPERATURES)} runs at once")
    workdir = Path(workdir)
    params = {
        "generated_by": generated_by, "corner": settings["name"], "vdd": settings["vdd"],
        "process": settings.get("process", ""), "temperatures": list(TEMPERATURES),
        "band_codes": list(BAND_CODES), "bands": {}, "measured_bands": [],
        "curves": {}, "tdc": {}, "replica": {}, "characterizer": {},
        "cpu_s": {},
    }
    ends = {end: at_temperature(settings, end, workdir / f"t{end}") for end in TEMPERATURES}
    folders = {end: workdir / f"t{end}" for end in TEMPERATURES}
    fixture = loop_bench()
    benches = {end: fixture.Bench(ends[end], folders[end]) for end in TEMPERATURES}
    if ".subckt" not in benches[TEMPERATURES[0]].netlist.lower():
        raise MeasurementError(f"{settings['netlist']} holds no cells")
    meeting = threading.Barrier(len(TEMPERATURES))
    band_set = BandSet(ends, benches, folders, meeting)

    def oscillator(end):
        """Band table, then the curves of the bands that serve either end, then the caller's runs."""
        try:
            params["bands"][str(end)], params["measured_bands"] = band_set.run(end)
            params["cpu_s"][f"bands_{end}"] = run_cpu(folders[end], band_set.runs[end])
            meeting.wait()
            serving = band_law.serving({other: params["bands"][str(other)] for other in TEMPERATURES})
            if end == TEMPERATURES[0]:
                log(f"bands that serve {', '.join(f'{t / 1e6:.0f}' for t in TARGETS)} MHz: {serving}")
            params["curves"][str(end)] = band_curves(ends[end], benches[end], folders[end],
                                                     params["bands"][str(end)], serving)
            params["cpu_s"][f"curves_{end}"] = run_cpu(folders[end], ["curves"])
            meeting.wait()
        except BaseException:
            meeting.abort()
            raise
        if after_curves is not None and end == TEMPERATURES[0]:
            return after_curves(params)
        return None

    # Start the oscillator's chain of each end first, since it is the longest
    pool = ThreadPoolExecutor(max_workers=parallel)
    try:
        chains = {end: pool.submit(oscillator, end) for end in TEMPERATURES}
        timing = {end: pool.submit(lines_and_tdc, ends[end], folders[end]) for end in TEMPERATURES}
        own = at_temperature(settings, settings["temp"], workdir / "pump")
        pumped = pool.submit(pump_offset, own, workdir / "pump")
        mismatch = []
        for end in TEMPERATURES:
            params["tdc"][str(end)], params["replica"][str(end)], line_mismatch = timing[end].result()
            mismatch.append(line_mismatch)
            logs = sorted(path.stem for path in (folders[end] / "tdc").glob("*.log"))
            params["cpu_s"][f"tdc_{end}"] = run_cpu(folders[end] / "tdc", logs)
            params["cpu_s"][f"lines_{end}"] = run_cpu(folders[end] / "lines", ["lines"])

        # One pump offset at the corner's own temperature serves both ends
        params["characterizer"] = {"offset_counts": pumped.result(), "offset_temperature": settings["temp"]}
        params["cpu_s"]["pump"] = run_cpu(workdir / "pump", ["pump"])

        # The last end's chain returns once the curves of both ends are in
        try:
            chains[TEMPERATURES[-1]].result()
        except threading.BrokenBarrierError:
            raise chains[TEMPERATURES[0]].exception() from None
    finally:
        pool.shutdown(wait=False, cancel_futures=True)

    # Keep the larger mismatch of the two ends
    params["line_mismatch"] = max(mismatch, key=abs)
    params["cpu_s"]["total"] = sum(params["cpu_s"].values())
    return params, chains[TEMPERATURES[0]]
