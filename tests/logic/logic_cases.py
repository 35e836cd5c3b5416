"""Cases of the logic bench."""
import copy
import os

import cocotb
import numpy as np

from harness import (CTRL, GAINS, MANUAL, MANUAL_NORM, NORM_TYP, RATIO, READOUT, READOUT_NORM, STATUS, WINDOWS, Bench, load_corner,
                     raise_deferred, run_case)
from model.parameters import BANDS, TEMPERATURES
from model.plant import FINE_MAX, PERIOD, REFERENCE

# STATUS bits
LOCK, PROVISIONAL, FALLBACK, OUT_OF_RANGE, CALIBRATION_FAILED, WRITE_REFUSED, BAND_SEARCH_FAILED, GAIN_READ_FAILED = (1 << k for k in range(8))
STATE_SHIFT = 8
RESET_STATE, BIAS_WAIT_STATE, BAND_SEARCH_STATE, SEARCH_FAILED_STATE = 0, 1, 2, 7
STEP_SCALE = 2**20
GAIN_SCALE = 64
PROP_GAIN = 8847 / 2**16
INT_GAIN = 524 / 2**16

# Cycle budgets
SETTLE_CYCLES = 4
LOCK_CYCLES = 2500
HOLD_CYCLES = 64
DROP_CYCLES = 64
PRODUCT_FRAMES_LOG2 = 13
FRAMES_LOG2 = int(os.environ.get("LOGIC_BENCH_FRAMES_LOG2", PRODUCT_FRAMES_LOG2))
READING_CYCLES = 4 * (4 * 2**FRAMES_LOG2 + 64) + 1024
POLL_CYCLES = 256

# Band search and gain reading
SEARCH_RATIO = 8
SEARCH_COUNT_CYCLES = 128
GAIN_SPAN = 410

# Limits of the checks
PRESET_RESIDUAL = 0.007
GAIN_COUNT_ERROR = 0.02
LOCAL_GAIN_ERROR = 0.08
READING_ERROR = 0.01
CENTRE_RANGE = 0.10
CODE_STEP_MARGIN = 2

# C_int step of one count in volts (characterizer bench, schematic, characterizer guide's results)
COUNT_VOLTS = {"tt": 0.0498, "ss_hot": 0.0403, "ff_cold": 0.0641}


def target(ratio):
    return ratio * REFERENCE


def gain_register(gain_hz):
    """Inverse gain register for a DCO gain in Hz a code."""
    return REFERENCE / gain_hz * GAIN_SCALE


def true_step(bench):
    """Replica stage over the reference period in the step register's LSB, at the plant's temperature."""
    return bench.plant.characterizer.stage * STEP_SCALE


def predicted_band(plant, frequency):
    """Band whose mid code comes nearest the target, with the runner-up and every distance."""
    distance = {band: abs(plant.frequency(band, 512) - frequency) for band in range(BANDS)}
    ranked = sorted(distance, key=distance.get)
    return ranked[0], ranked[1], distance


def acceptable_band(plant, frequency, band):
    """The predicted band, or the runner-up when one count of the comparison window cannot tell them apart."""
    best, second, distance = predicted_band(plant, frequency)
    count_hz = REFERENCE * SEARCH_RATIO / SEARCH_COUNT_CYCLES
    return band == best or (band == second and distance[second] - distance[best] <= count_hz), best


def closed_loop_codes(history, ratio):
    """Preset code and the two gain-reading codes of the last start in the history."""
    switch = None
    for k in range(len(history) - 1, 0, -1):
        if history[k].outputs.divide_ratio == ratio and history[k - 1].outputs.divide_ratio == SEARCH_RATIO:
            switch = k
            break
    if switch is None:
        return None, []
    preset = history[min(switch + 2, len(history) - 1)].outputs.fine_code
    runs = []
    for record in history[:switch]:
        code = record.outputs.fine_code
        if record.outputs.divide_ratio == SEARCH_RATIO and (not runs or runs[-1] != code):
            runs.append(code)
    pairs = [(low, high) for low, high in zip(runs, runs[1:]) if high - low == GAIN_SPAN]
    return preset, list(pairs[-1]) if pairs else runs[-2:]


async def start(bench, ratio):
    """Reset, set the ratio and run until LOCKED; return the lock record or None."""
    await bench.reset()
    await bench.run(SETTLE_CYCLES)
    if ratio != 16:
        if await bench.write(RATIO, ratio):
            raise RuntimeError(f"the logic refused ratio {ratio}")
    return await bench.run(LOCK_CYCLES, until=lambda record: record.outputs.locked)


async def hold_lock(bench, case, ratio, cycles=HOLD_CYCLES, label="lock"):
    """Run on in lock and judge every cycle from the plant's own edges."""
    records = [await bench.step() for _ in range(cycles)]
    outside = [r for r in records if not bench.plant.in_lock(r)]
    dropped = [r for r in records if not r.outputs.locked]
    divided = np.mean([r.frequency for r in records]) / ratio
    case.check(not outside, f"{label}: {len(outside)} of {cycles} cycles outside 2 steps or without one divided edge")
    case.check(not dropped, f"{label}: LOCKED low in {len(dropped)} of {cycles} cycles")
    case.check(abs(divided / REFERENCE - 1) < 1e-3, f"{label}: divided clock {divided / 1e6:.3f} MHz")
    case.check(all(r.outputs.divide_ratio == ratio for r in records), f"{label}: divider at ratio {ratio}")
    return records


async def judge_start(bench, case, ratio, locked_record, since):
    """Lock time, band, preset and gain of a start against the model, then lock held."""
    if not case.check(locked_record is not None, f"LOCKED within {LOCK_CYCLES} cycles"):
        return None
    cycles = locked_record.index - since
    plant = bench.plant
    band = locked_record.outputs.band
    good, best = acceptable_band(plant, target(ratio), band)
    case.check(good, f"band {band}, model predicts {best}")
    summary = [f"locked in {cycles * PERIOD * 1e6:.2f} us", f"band {band} (model {best})"]
    preset, gain_codes = closed_loop_codes(bench.history, ratio)
    if case.check(preset is not None, "preset seen where the loop closes"):
        residual = plant.frequency(band, preset) / target(ratio) - 1
        case.check(abs(residual) <= PRESET_RESIDUAL, f"preset {preset}, {residual * 100:+.2f}% of f from the target")
        summary.append(f"preset {preset} ({residual * 100:+.2f}% of f)")
    gain_read = (await bench.read(READOUT_NORM)) >> 16
    if case.check(len(gain_codes) == 2 and gain_codes[1] - gain_codes[0] == GAIN_SPAN, f"gain read at codes {gain_codes}"):
        low, high = gain_codes
        chord = (plant.frequency(band, high) - plant.frequency(band, low)) / (high - low)
        error = gain_read / gain_register(chord) - 1
        case.check(abs(error) <= GAIN_COUNT_ERROR, f"inverse gain {gain_read}, {error * 100:+.2f}% from the model's chord")
        summary.append(f"inverse gain {error * 100:+.2f}% from the model")
    case.note(", ".join(summary))
    return await hold_lock(bench, case, ratio)


async def wait_for_reading(bench, until, cycles=READING_CYCLES):
    """Poll STATUS and READOUT_NORM until until(status, readout) holds; return both and the cycle, or None."""
    done = bench.cycles + cycles
    while bench.cycles < done:
        await bench.run(POLL_CYCLES)
        status = await bench.read(STATUS)
        readout = await bench.read(READOUT_NORM)
        if until(status, readout):
            return status, readout, bench.cycles
    return None


def product_readings():
    """Refuse to run a case whose figures need the product's reading length on a shorter build."""
    if FRAMES_LOG2 != PRODUCT_FRAMES_LOG2:
        raise RuntimeError(f"this case needs readings of 2^{PRODUCT_FRAMES_LOG2} frames, the build reads 2^{FRAMES_LOG2}")


def reading_length(case):
    """Say which reading length the case ran with."""
    if FRAMES_LOG2 == PRODUCT_FRAMES_LOG2:
        case.note(f"readings of {2**FRAMES_LOG2} frames, as the product")
    else:
        case.note(f"test setting: readings of {2**FRAMES_LOG2} frames (FRAMES_LOG2 = {FRAMES_LOG2}), the product reads 8192")


def lock_watch(bench):
    """Count cycles with LOCKED low from now on."""
    low = []
    bench.watchers.append(lambda record: low.append(record.index) if not record.outputs.locked else None)
    return low


# Cold starts at every corner and ratio
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"], ratio=[14, 16, 18])
async def cold_start(dut, corner, ratio):
    async def body(case):
        bench = Bench(dut, corner)
        record = await start(bench, ratio)
        await judge_start(bench, case, ratio, record, bench.released)
        status = await bench.read(STATUS)
        case.check(status & PROVISIONAL, "STATUS.provisional set before the first reading")
        case.check(not status & FALLBACK, "no fallback")
        case.check(not status & BAND_SEARCH_FAILED, f"STATUS.band_search_failed clear (STATUS {status:#x})")
        case.check(not status & GAIN_READ_FAILED, f"STATUS.gain_read_failed clear (STATUS {status:#x})")
    await run_case(f"cold_start_{corner}_n{ratio}", dut._log, body)


# Band search with the divider's phase swept against the count windows (R1)
@cocotb.test()
async def band_search_window_phase(dut):
    async def body(case):
        bands = []
        for phase in np.arange(8) / 8:
            bench = Bench(dut, "tt", divider_phase=phase)
            await bench.reset()
            closed = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == 16 and r.index > bench.released + 40)
            if not case.check(closed is not None, f"phase {phase:.3f}: search and gain reading done"):
                continue
            band = closed.outputs.band
            bands.append(band)
            good, best = acceptable_band(bench.plant, target(16), band)
            case.check(good, f"phase {phase:.3f}: band {band}, model predicts {best}")
            code = bench.plant.dco.code_for(band, target(16))
            centred = code is not None and abs(code / 1023 - 0.5) <= CENTRE_RANGE
            case.check(centred, f"phase {phase:.3f}: lock code {code if code is None else round(code)} within 10% of mid-range")
        case.check(len(set(bands)) == 1, f"one band over every phase: {sorted(set(bands))}")
        case.note(f"bands {bands} over 8 divider phases")
    await run_case("band_search_window_phase", dut._log, body)


def bowed_parameters(params, frequency, bow=0.45, range_share=0.39, step_share=0.2, offset=-0.05):
    """A known DCO: every band follows f = F (1 + r ((1 + k) x - k x^2 - (2 + k) / 4)) with x the code over 1023.

    Here r is range_share and k the bow, so the local gain falls from (1 + k) to (1 - k) times its mean across
    the range. Neighbouring bands lie step_share of the fine range apart, band 0 fastest, and the target sits
    offset of the range from mid-code in the middle band.
    """
    params = copy.deepcopy(params)

    def shape(x):
        return range_share * ((1 + bow) * x - bow * x * x - (1 + bow) / 2 + bow / 4)

    base = frequency / (1 + shape(0.5 + offset))
    ratio = 1 + step_share * range_share
    middle = BANDS // 2
    codes = list(range(0, 1024, 16)) + [1023]
    for end in TEMPERATURES:
        bands = [base * ratio ** (middle - band) for band in range(BANDS)]
        params["bands"][str(end)] = [[f * (1 + shape(c / 1023)) for c in (0, 512, 1023)] for f in bands]
        params["curves"][str(end)] = {str(band): {"codes": codes, "freq": [bands[band] * (1 + shape(c / 1023)) for c in codes]}
                                      for band in (middle - 1, middle, middle + 1)}

    def gain(band, code):
        x = code / 1023
        return base * ratio ** (middle - band) * range_share * ((1 + bow) - 2 * bow * x) / 1023

    return params, gain


# Gain reading against a bowed curve with a known answer (R2, R9)
@cocotb.test()
async def gain_bowed_curve(dut):
    async def body(case):
        params, gain = bowed_parameters(load_corner("tt"), target(16))
        for phase in (0.0, 1 / 3, 2 / 3):
            bench = Bench(dut, "tt", divider_phase=phase, params=params)
            record = await start(bench, 16)
            if not case.check(record is not None, f"phase {phase:.2f}: LOCKED"):
                continue
            band = record.outputs.band
            preset, codes = closed_loop_codes(bench.history, 16)
            gain_read = (await bench.read(READOUT_NORM)) >> 16
            records = await hold_lock(bench, case, 16, label=f"phase {phase:.2f}")
            lock_code = np.mean([r.outputs.fine_code for r in records])
            if not case.check(len(codes) == 2 and codes[1] - codes[0] == GAIN_SPAN, f"phase {phase:.2f}: gain read at {codes}"):
                continue
            known = gain_register(gain(band, (codes[0] + codes[1]) / 2))
            local = gain_register(gain(band, lock_code))
            chord = gain_register(gain(band, 511.5))
            case.note(f"phase {phase:.2f}: band {band}, codes {codes[0]} and {codes[1]}, inverse gain {gain_read}, "
                      f"{(gain_read / known - 1) * 100:+.2f}% from the known chord, {(gain_read / local - 1) * 100:+.2f}% from the local "
                      f"gain at code {lock_code:.0f}, where a 20%/80% chord reads {(chord / local - 1) * 100:+.2f}%")
            case.check(abs(gain_read / known - 1) <= GAIN_COUNT_ERROR,
                       f"phase {phase:.2f}: inverse gain {gain_read} against the known {known:.0f} ({(gain_read / known - 1) * 100:+.2f}%)")
            case.check(abs(gain_read / local - 1) <= LOCAL_GAIN_ERROR,
                       f"phase {phase:.2f}: against the local gain at lock code {lock_code:.0f}, {(gain_read / local - 1) * 100:+.2f}% "
                       f"(a 20%/80% chord would be {(chord / local - 1) * 100:+.2f}%)")
    await run_case("gain_bowed_curve", dut._log, body)


class CodeSteps:
    """Code steps in lock against the error terms that caused them, for any normalisation between two bounds."""

    def __init__(self, bench, ratio):
        self.bench = bench
        self.ratio = ratio
        self.steps, self.errors, self.indices = [], [], []
        self.last = None
        bench.watchers.append(self.record)

    def record(self, cycle):
        outputs = cycle.outputs
        error = 4 * (cycle.word_code - 16) - outputs.dither
        step = None if self.last is None else outputs.fine_code - self.last
        self.last = outputs.fine_code
        in_lock = outputs.locked and self.bench.plant.in_lock(cycle)
        self.steps.append(step if in_lock else None)
        self.errors.append(error)
        self.indices.append(cycle.index)

    def worst(self, step_ratio, gain_inverse, first=0, last=None):
        """Largest code step over its bound, where the bound is the filter's response to the nearby errors alone."""
        scale = step_ratio / STEP_SCALE * self.ratio * gain_inverse / GAIN_SCALE / 4
        worst, at = 0.0, None
        for k in range(max(first, 4), len(self.steps) if last is None else last):
            if self.steps[k] is None:
                continue
            error = max(abs(e) for e in self.errors[k - 4:k])
            bound = (2 * PROP_GAIN + INT_GAIN) * scale * error + CODE_STEP_MARGIN
            if abs(self.steps[k]) / bound > worst:
                worst, at = abs(self.steps[k]) / bound, self.indices[k]
        return worst, at


# First reading in lock, then ratio writes that keep the tracked step ratio (S3, R15), with C_int starting at vdd (R6)
@cocotb.test()
async def reading_and_ratio_writes(dut):
    names = ("normalisation_swap", "integrator_start_vdd", "ratio_16_to_18", "ratio_16_to_14", "ratio_14_to_18")
    deferred = []

    # Report every case of this simulation as unable to run when its bench cannot be built
    try:
        bench = Bench(dut, "ss_hot")
    except Exception as error:
        async def unavailable(case, error=error):
            raise error
        for name in names:
            await run_case(name, dut._log, unavailable, deferred)
        raise_deferred(deferred)
    context = {}

    async def swap(case):
        product_readings()
        reading_length(case)
        bench.plant.characterizer.charge = 0.5 * bench.params["vdd"] / COUNT_VOLTS["ss_hot"]
        record = await start(bench, 16)
        if not case.check(record is not None, "LOCKED at N = 16"):
            raise RuntimeError("no lock to take the first reading in")
        before = await bench.read(READOUT_NORM)
        steps = CodeSteps(bench, 16)
        low = lock_watch(bench)
        polled = await wait_for_reading(bench, lambda status, readout: not status & PROVISIONAL)
        if not case.check(polled is not None, "first reading landed within the cycles of four readings"):
            raise RuntimeError("no reading landed")
        status, readout, landed = polled
        context["status"], context["step"] = status, readout & 0xFFFF
        old, new, gain_inverse = before & 0xFFFF, readout & 0xFFFF, readout >> 16
        case.note(f"step ratio {old} before the reading, {new} after it")
        worst, at = steps.worst(max(old, new), gain_inverse)
        window = len(steps.steps) - (bench.cycles - landed) - 2 * POLL_CYCLES
        swap_worst, _ = steps.worst(new, gain_inverse, first=max(window, 0))
        case.note(f"largest code step in lock {worst:.2f} of its bound, {swap_worst:.2f} around the swap")
        case.check(worst <= 1.0, f"largest code step in lock {worst:.2f} of its error term's bound (cycle {at})")
        case.check(swap_worst <= 1.0, f"around the swap {swap_worst:.2f} of the new error term's bound")
        case.check(not low, f"LOCKED low in {len(low)} cycles during the reading")
        bench.watchers.clear()

    async def start_at_vdd(case):
        if "step" not in context:
            raise RuntimeError("the first reading did not land")
        step, status, known = context["step"], context["status"], true_step(bench)
        case.note(f"step ratio {step} against the replica's {known:.1f} ({(step / known - 1) * 100:+.2f}%)")
        case.check(abs(step / known - 1) <= READING_ERROR, f"step ratio {step} against the replica's {known:.0f}")
        case.check(not status & (FALLBACK | OUT_OF_RANGE | CALIBRATION_FAILED), f"no fallback or flag (STATUS {status:#x})")

    async def write(case, ratio):
        if "step" not in context:
            raise RuntimeError("the first reading did not land")
        written = bench.cycles
        error = await bench.write(RATIO, ratio)
        case.check(not error, f"RATIO {ratio} accepted")
        dropped = await bench.run(DROP_CYCLES, until=lambda r: not r.outputs.locked)
        case.check(dropped is not None, "the write cleared LOCKED")
        record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
        await judge_start(bench, case, ratio, record, written)
        readout = await bench.read(READOUT_NORM)
        status = await bench.read(STATUS)
        case.check(readout & 0xFFFF == context["step"], f"step ratio {readout & 0xFFFF} kept (tracked {context['step']})")
        case.check(not status & (PROVISIONAL | FALLBACK), f"not provisional and no fallback (STATUS {status:#x})")

    async def relock_then_write(case, start, ratio):
        if "step" not in context:
            raise RuntimeError("the first reading did not land")
        await bench.write(RATIO, start)
        locked = await bench.run(LOCK_CYCLES + DROP_CYCLES, until=lambda r: r.outputs.locked and r.outputs.divide_ratio == start)
        if case.check(locked is not None, f"LOCKED at N = {start} before the write"):
            await write(case, ratio)

    await run_case("normalisation_swap", dut._log, swap, deferred)
    await run_case("integrator_start_vdd", dut._log, start_at_vdd, deferred)
    await run_case("ratio_16_to_18", dut._log, lambda case: write(case, 18), deferred)
    await run_case("ratio_16_to_14", dut._log, lambda case: relock_then_write(case, 16, 14), deferred)
    await run_case("ratio_14_to_18", dut._log, lambda case: write(case, 18), deferred)
    raise_deferred(deferred)


async def reading_fails(dut, case, bench, flag, name):
    """Lock, then run through a reading that must drop the loop to NORM_TYP with a flag, in lock throughout."""
    reading_length(case)
    record = await start(bench, 16)
    if not case.check(record is not None, "LOCKED at N = 16"):
        return
    low = lock_watch(bench)
    polled = await wait_for_reading(bench, lambda status, readout: status & FALLBACK)
    if case.check(polled is not None, "fallback within the cycles of four readings"):
        status, readout, _ = polled
        norm_typ = await bench.read(NORM_TYP)
        case.note(f"STATUS {status:#x}, step ratio {readout & 0xFFFF}, NORM_TYP {norm_typ}")
        case.check(status & flag, f"STATUS.{name} set (STATUS {status:#x})")
        case.check(readout & 0xFFFF == norm_typ, f"step ratio {readout & 0xFFFF} is NORM_TYP ({norm_typ})")
    records = await hold_lock(bench, case, 16, label="after the fallback")
    case.check(records[-1].outputs.fallback, "fallback output high")
    case.check(not low, f"LOCKED low in {len(low)} cycles from lock to the end")


def replica_parameters(params, stage_s):
    params = copy.deepcopy(params)
    for end in TEMPERATURES:
        params["replica"][str(end)]["stage_s"] = stage_s
    return params


# Replica readings out of range (15 ps to 90 ps a stage)
@cocotb.test()
@cocotb.parametrize(speed=["fast", "slow"])
async def replica_out_of_range(dut, speed):
    async def body(case):
        stage = 10e-12 if speed == "fast" else 100e-12
        bench = Bench(dut, "tt", params=replica_parameters(load_corner("tt"), stage))
        case.note(f"replica stage {stage * 1e12:.0f} ps")
        await reading_fails(dut, case, bench, OUT_OF_RANGE, "reading_out_of_range")
    await run_case(f"replica_too_{speed}", dut._log, body)


# Calibration that cannot succeed: comparator stuck
@cocotb.test()
@cocotb.parametrize(level=[0, 1])
async def calibration_stuck(dut, level):
    async def body(case):
        bench = Bench(dut, "tt")
        bench.plant.chr_stuck = level
        await reading_fails(dut, case, bench, CALIBRATION_FAILED, "calibration_failed")
    await run_case(f"calibration_stuck_{level}", dut._log, body)


# Integrator starting at 0 V at ff_cold, where a stale start would read the line short (R6)
@cocotb.test()
async def integrator_start_0v(dut):
    async def body(case):
        product_readings()
        reading_length(case)
        bench = Bench(dut, "ff_cold")
        bench.plant.characterizer.charge = -0.5 * bench.params["vdd"] / COUNT_VOLTS["ff_cold"]
        record = await start(bench, 16)
        case.check(record is not None, "LOCKED at N = 16")
        polled = await wait_for_reading(bench, lambda status, readout: not status & PROVISIONAL or status & FALLBACK)
        if case.check(polled is not None, "first reading landed"):
            status, readout, _ = polled
            step, known = readout & 0xFFFF, true_step(bench)
            case.note(f"step ratio {step} against the replica's {known:.1f} ({(step / known - 1) * 100:+.2f}%)")
            case.check(abs(step / known - 1) <= READING_ERROR, f"step ratio {step} against the replica's {known:.0f}")
            case.check(not status & (FALLBACK | OUT_OF_RANGE | CALIBRATION_FAILED), f"no fallback or flag (STATUS {status:#x})")
    await run_case("integrator_start_0v", dut._log, body)


# Loss of lock and relock
@cocotb.test()
@cocotb.parametrize(cause=["phase_jump", "frequency_step"])
async def lock_loss(dut, cause):
    async def body(case):
        bench = Bench(dut, "tt")
        record = await start(bench, 16)
        if not case.check(record is not None, "LOCKED at N = 16"):
            return
        await hold_lock(bench, case, 16, label="before")
        band = bench.history[-1].outputs.band
        if cause == "phase_jump":
            bench.plant.jump(PERIOD / 2)
        else:
            bench.plant.scale = 0.75
            bench.plant.frequencies.clear()
        moved = bench.cycles
        searches = []
        bench.watchers.append(lambda r: searches.append(r.index) if r.outputs.divide_ratio == SEARCH_RATIO else None)
        dropped = await bench.run(DROP_CYCLES, until=lambda r: not r.outputs.locked)
        if case.check(dropped is not None, f"LOCKED cleared within {DROP_CYCLES} cycles"):
            case.note(f"lost after {dropped.index - moved} cycles")
        record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
        if cause == "phase_jump":
            # A loss inside the fine range pulls in from the present band and code
            if case.check(record is not None, f"LOCKED again within {LOCK_CYCLES} cycles"):
                case.note(f"locked again {(record.index - moved) * PERIOD * 1e6:.2f} us after the jump, without a band search")
                case.check(record.outputs.band == band, f"band {record.outputs.band} kept (was {band})")
            case.check(not searches, "pulled in without a new band search")
            await hold_lock(bench, case, 16)
        else:
            await judge_start(bench, case, 16, record, moved)
            if record is not None:
                case.check(record.outputs.band != band, f"band moved from {band} to {record.outputs.band}")
                case.check(bool(searches), "the pull-in gave up and searched again")
                if searches:
                    case.note(f"band search began {(searches[0] - moved) * PERIOD * 1e6:.2f} us after the step")
    await run_case(f"lock_loss_{cause}", dut._log, body)


# Pull-in from a whole band step off the preset, both signs (R4)
@cocotb.test()
@cocotb.parametrize(sign=[1, -1])
async def pull_in_band_step(dut, sign):
    async def body(case):
        bench = Bench(dut, "tt")
        await bench.reset()
        closed = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == 16 and r.index > bench.released + 40)
        if not case.check(closed is not None, "search and gain reading done"):
            return
        band = closed.outputs.band
        step = bench.plant.frequency(band - 1 if band else band + 1, 512) / bench.plant.frequency(band, 512)
        step = abs(step - 1)
        bench.plant.scale = 1 + sign * step
        bench.plant.frequencies.clear()
        moved = bench.cycles
        case.note(f"DCO moved by {sign * step * 100:+.2f}% of f, one band step, as the loop closes")
        restarts = []
        bench.watchers.append(lambda r: restarts.append(r.index) if r.outputs.divide_ratio == SEARCH_RATIO else None)
        record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
        if case.check(record is not None, f"LOCKED within {LOCK_CYCLES} cycles"):
            case.note(f"locked {(record.index - moved) * PERIOD * 1e6:.2f} us after the step")
        case.check(not restarts, "pulled in without a new band search")
        await hold_lock(bench, case, 16)
    await run_case(f"pull_in_band_step_{'up' if sign > 0 else 'down'}", dut._log, body)


# Refused register writes
@cocotb.test()
async def refused_writes(dut):
    async def body(case):
        bench = Bench(dut, "tt")
        await bench.reset()
        await bench.run(SETTLE_CYCLES)
        ratio, norm_typ = await bench.read(RATIO), await bench.read(NORM_TYP)
        refused = [(RATIO, 13), (RATIO, 19), (RATIO, 0), (NORM_TYP, 982), (NORM_TYP, 5899), (READOUT, 0), (READOUT_NORM, 0), (0x40, 1)]
        for address, value in refused:
            error = await bench.write(address, value)
            status = await bench.read(STATUS)
            case.check(error, f"write of {value} to {address:#04x} gave pslverr")
            case.check(status & WRITE_REFUSED, f"sticky bit after the write to {address:#04x}")
            case.check(await bench.read(RATIO) == ratio and await bench.read(NORM_TYP) == norm_typ, "RATIO and NORM_TYP unchanged")
            case.check(not await bench.write(RATIO, 16), "RATIO 16 accepted")
            case.check(await bench.read(STATUS) & WRITE_REFUSED, "sticky bit kept through an accepted write")
            await bench.write(STATUS, WRITE_REFUSED)
            case.check(not await bench.read(STATUS) & WRITE_REFUSED, "sticky bit cleared by writing 1")
        _, error = await bench.transfer(0x40)
        case.check(error, "read of an unknown address gave pslverr")
        for address, value in ((NORM_TYP, 983), (NORM_TYP, 5898), (NORM_TYP, norm_typ)):
            case.check(not await bench.write(address, value), f"write of {value} to {address:#04x} accepted")
            case.check(await bench.read(address) == value, f"{address:#04x} reads {value}")
        case.check(not await bench.read(STATUS) & WRITE_REFUSED, "no refusal flagged by legal writes")
        case.note(f"{len(refused)} refused writes, a refused read and 3 legal writes at and inside the limits")
    await run_case("refused_writes", dut._log, body)



class Schedule:
    """Cycles in which the logic's count windows and done pulses fall, read inside the logic."""

    def __init__(self, bench):
        logic = bench.dut.dut
        self.signals = {"band window": logic.band_search.window_done, "search done": logic.band_search.done,
                        "gain window": logic.gain_reader.window_done, "gain done": logic.gain_reader.done}
        self.state_signal, self.sync_signal = logic.sequencer.state, logic.rst_sync
        self.pulses = {name: [] for name in self.signals}
        self.states, self.synced = [], []
        bench.watchers.append(self.record)

    def record(self, cycle):
        for name, signal in self.signals.items():
            if str(signal.value) == "1":
                self.pulses[name].append(cycle.index)
        self.states.append(self.state_signal.value.to_unsigned() if self.state_signal.value.is_resolvable else None)
        self.synced.append(str(self.sync_signal.value) == "1")


async def locked_code(bench, ratio, cycles=16):
    """Mean fine code over a few locked cycles at the ratio."""
    records = [await bench.step() for _ in range(cycles)]
    if not all(r.outputs.locked and r.outputs.divide_ratio == ratio for r in records):
        return None
    return float(np.mean([r.outputs.fine_code for r in records]))


async def write_in_cycle(dut, corner, accepted, ratio):
    """Reset, have a RATIO write accepted in a given cycle and run to LOCKED; return the bench and the lock record."""
    bench = Bench(dut, corner)
    await bench.reset()
    await bench.run(accepted - 1 - bench.cycles)
    error = await bench.write(RATIO, ratio)
    if error:
        raise RuntimeError(f"the logic refused ratio {ratio} in cycle {accepted}")
    record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked and r.outputs.divide_ratio == ratio)
    return bench, record


# RATIO writes over the last cycles of every count window and of the search's end (R22)
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"])
async def restart_timing(dut, corner):
    async def body(case):
        bench = Bench(dut, corner)
        schedule = Schedule(bench)
        await bench.reset()
        reference = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
        if not case.check(reference is not None, "reference start LOCKED at N = 16"):
            return
        ends = schedule.pulses["band window"] + schedule.pulses["gain window"]
        timings = {accepted for end in ends for accepted in range(end - 5, end + 2)}
        for done in schedule.pulses["search done"] + schedule.pulses["gain done"]:
            timings |= set(range(done - 2, done + 2))
        case.note(f"{len(schedule.pulses['band window'])} search windows and {len(schedule.pulses['gain window'])} gain windows, "
                  f"search done in cycle {schedule.pulses['search done']}, gain done in {schedule.pulses['gain done']}")

        # Write N = 18 in each cycle and judge the band and the lock code
        bands, offsets, missed = set(), [], []
        for accepted in sorted(timings):
            bench, record = await write_in_cycle(dut, corner, accepted, 18)
            if record is None:
                missed.append(f"cycle {accepted}: not LOCKED at N = 18")
                continue
            band = record.outputs.band
            good, best = acceptable_band(bench.plant, target(18), band)
            code = await locked_code(bench, 18)
            offset = None if code is None else code / FINE_MAX - 0.5
            bands.add(band)
            if code is not None:
                offsets.append(offset)
            if not good or offset is None or abs(offset) > CENTRE_RANGE:
                shown = "no steady lock" if offset is None else f"code {code:.0f} ({offset * 100:+.1f}% of the range)"
                missed.append(f"cycle {accepted}: band {band} (model {best}), {shown}")
        case.check(not missed, f"{len(missed)} of {len(timings)} write timings off the model's band or 10% of mid-range: "
                               + "; ".join(missed[:6]))
        worst = max(offsets, key=abs) if offsets else float("nan")
        case.note(f"{len(timings)} write timings, bands {sorted(bands)}, lock code at worst {worst * 100:+.1f}% of the range from mid")
    await run_case(f"restart_timing_{corner}", dut._log, body)


# RATIO writes during RESET and BIAS_WAIT leave the bias wait whole (R29)
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"])
async def ratio_write_bias_wait(dut, corner):
    async def body(case):
        bench = Bench(dut, corner)
        schedule = Schedule(bench)
        await bench.reset()
        released = bench.cycles
        closed = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == SEARCH_RATIO)
        if not case.check(closed is not None, "band search began"):
            return
        searched = closed.index
        waiting = [k for k in range(released, searched) if schedule.states[k] in (0, BIAS_WAIT_STATE)]
        synced = schedule.synced.index(True)
        case.note(f"reset released in cycle {released}, its synchroniser in cycle {synced}, RESET and BIAS_WAIT in cycles "
                  f"{waiting[0]} to {waiting[-1]}, band search from cycle {searched}")

        # Start a write of N = 18 in every cycle from the release of reset to the last cycle of the wait
        starts = range(released, searched - 1)
        moved, missed = [], []
        for begun in starts:
            bench = Bench(dut, corner)
            await bench.reset()
            await bench.run(begun - bench.cycles)
            if await bench.write(RATIO, 18):
                missed.append(f"cycle {begun}: write refused")
                continue
            began = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == SEARCH_RATIO)
            if began is None or began.index != searched:
                moved.append(f"write from cycle {begun}: search from {None if began is None else began.index}")
                continue
            record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
            good = record is not None and record.outputs.divide_ratio == 18 and acceptable_band(bench.plant, target(18), record.outputs.band)[0]
            if not good:
                missed.append(f"write from cycle {begun}: no lock at N = 18 in the model's band")
        case.check(not moved, f"bias wait changed by {len(moved)} of {len(starts)} writes: " + "; ".join(moved[:6]))
        case.check(not missed, f"{len(missed)} of {len(starts)} writes did not lock at N = 18: " + "; ".join(missed[:6]))
        case.note(f"{len(starts)} write timings, band search {searched - released} cycles after the release in each")
    await run_case(f"ratio_write_bias_wait_{corner}", dut._log, body)


# Transfers while the PLL's reset is held and in the cycles after its release (R35)
PLL_RESET_CYCLES = 8
AFTER_RELEASE = 4
SYNC_CYCLES = 2
MANUAL_KEPT = 566 << 16 | 9
REFUSED_RATIO = 19
WRITTEN_RATIO = 14
REGISTER_NAMES = {CTRL: "CTRL", RATIO: "RATIO", NORM_TYP: "NORM_TYP", GAINS: "GAINS", WINDOWS: "WINDOWS", MANUAL: "MANUAL",
                  MANUAL_NORM: "MANUAL_NORM", STATUS: "STATUS", READOUT: "READOUT", READOUT_NORM: "READOUT_NORM"}


def reset_readback():
    """Every register while rst_n is held: the register block as written, the PLL's fields at their reset."""
    return {CTRL: 0xF, RATIO: 16, NORM_TYP: 2621, GAINS: 524 << 16 | 8847, WINDOWS: 0x0461_0104, MANUAL: MANUAL_KEPT,
            MANUAL_NORM: 13653 << 16 | 2621, STATUS: PROVISIONAL | WRITE_REFUSED, READOUT: 512 << 16 | 16,
            READOUT_NORM: 13653 << 16 | 2621}


def shown_state(issued, asserted):
    """STATUS state of a read issued in a cycle: RESET until the sequencer leaves it after the synchroniser's release."""
    return BIAS_WAIT_STATE if issued - asserted >= PLL_RESET_CYCLES + SYNC_CYCLES else RESET_STATE


def timings():
    return range(PLL_RESET_CYCLES + AFTER_RELEASE + 1)


@cocotb.test()
async def bus_reset_reads(dut):
    async def body(case):
        bench = Bench(dut, "tt")
        record = await start(bench, 16)
        if not case.check(record is not None, "LOCKED at N = 16 before the first pulse"):
            return
        case.check(not await bench.write(MANUAL, MANUAL_KEPT), "MANUAL written")
        case.check(await bench.write(RATIO, REFUSED_RATIO), f"RATIO {REFUSED_RATIO} refused before the first pulse")
        expected = reset_readback()
        waited, wrong, relock_missed, transfers = [], [], [], 0

        # Pulse rst_n for each register and timing, relocking before each STATUS read so that it sees LOCKED drop
        for offset in timings():
            for address in list(expected) + [None]:
                if address == STATUS:
                    locked = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
                    if locked is None:
                        relock_missed.append(offset)
                asserted = bench.pulse_pll_reset(PLL_RESET_CYCLES)
                await bench.run(offset)
                issued = bench.cycles
                if address is None:
                    _, error = await bench.transfer(RATIO, REFUSED_RATIO)
                    name, value, want, want_error = f"RATIO write of {REFUSED_RATIO}", None, None, 1
                else:
                    value, error = await bench.transfer(address)
                    name, want, want_error = REGISTER_NAMES[address], expected[address], 0
                    if address == STATUS:
                        want |= shown_state(issued, asserted) << STATE_SHIFT
                transfers += 1
                if bench.waits:
                    waited.append(f"{name} issued {offset} cycles after the assertion: {bench.waits} wait states")
                if error != want_error or (want is not None and value != want):
                    shown = "" if want is None else f" read {value:#x}, expected {want:#x},"
                    wrong.append(f"{name} issued {offset} cycles after the assertion:{shown} pslverr {error}")
                await bench.run(max(0, asserted + PLL_RESET_CYCLES + AFTER_RELEASE + SYNC_CYCLES - bench.cycles))
        case.check(not relock_missed, f"relocked before the STATUS reads at offsets {relock_missed}")
        case.check(not waited, f"{len(waited)} of {transfers} transfers with wait states: " + "; ".join(waited[:6]))
        case.check(not wrong, f"{len(wrong)} of {transfers} transfers with the wrong data or pslverr: " + "; ".join(wrong[:6]))
        ratio = await bench.read(RATIO)
        case.check(ratio == 16, f"RATIO {ratio} after the refused writes")
        case.note(f"rst_n held {PLL_RESET_CYCLES} cycles; {transfers} transfers issued 0 to {timings()[-1]} cycles after its "
                  f"assertion, reads of all {len(expected)} registers and a refused write, "
                  f"{len(waited)} with wait states")
    await run_case("bus_reset_reads", dut._log, body)


@cocotb.test()
async def bus_reset_ratio_write(dut):
    async def body(case):
        bench = Bench(dut, "tt")
        first_search = []
        bench.watchers.append(lambda r: first_search.append(r.index) if r.outputs.divide_ratio == SEARCH_RATIO else None)
        record = await start(bench, 16)
        if not case.check(record is not None and first_search, "LOCKED at N = 16 after power-on"):
            return
        search_delay = first_search[0] - bench.released
        bench.watchers.clear()

        # Pulse rst_n from lock in each timing and write the other ratio, 14 and 16 in turn, so that only a write taken locks
        waited, refused, moved, missed, delays, ratio = [], [], [], [], set(), 16
        for offset in timings():
            written = WRITTEN_RATIO if ratio == 16 else 16
            asserted = bench.pulse_pll_reset(PLL_RESET_CYCLES)
            await bench.run(offset)
            if await bench.write(RATIO, written):
                refused.append(f"offset {offset}")
            if bench.waits:
                waited.append(f"offset {offset}: {bench.waits} wait states")
            began = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == SEARCH_RATIO)
            delay = None if began is None else began.index - (asserted + PLL_RESET_CYCLES)
            delays.add(delay)
            if delay != search_delay:
                moved.append(f"offset {offset}: search {delay} cycles after the release, {search_delay} at power-on")
            record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
            if record is None or record.outputs.divide_ratio != written:
                missed.append(f"offset {offset}: not LOCKED at N = {written}")
                break
            good, best = acceptable_band(bench.plant, target(written), record.outputs.band)
            code = await locked_code(bench, written)
            ratio = await bench.read(RATIO)
            if not good or code is None or ratio != written:
                missed.append(f"offset {offset}: band {record.outputs.band} (model {best}), lock code {code}, RATIO {ratio}")
                break
        count = len(timings())
        case.check(not waited, f"{len(waited)} of {count} writes with wait states: " + "; ".join(waited[:6]))
        case.check(not refused, f"{len(refused)} of {count} writes with pslverr: " + "; ".join(refused[:6]))
        case.check(not moved, f"bias wait changed by {len(moved)} of {count} writes: " + "; ".join(moved[:6]))
        case.check(not missed, "lock at every written ratio: " + "; ".join(missed))
        case.note(f"rst_n held {PLL_RESET_CYCLES} cycles from lock; RATIO = {WRITTEN_RATIO} and 16 written in turn 0 to "
                  f"{count - 1} cycles after the assertion, band search {sorted(delays, key=str)} cycles after the release")
    await run_case("bus_reset_ratio_write", dut._log, body)


# Targets beyond every band's fine range: the flag and a defined stop (R23)
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"], direction=["fast", "slow"])
async def target_out_of_reach(dut, corner, direction):
    async def body(case):
        bench = Bench(dut, corner)
        plant = bench.plant
        end_band, end_code = (BANDS - 1, 0) if direction == "fast" else (0, FINE_MAX)
        plant.scale = (1.05 if direction == "fast" else 0.95) * target(16) / plant.frequency(end_band, end_code)
        case.note(f"every band scaled by {plant.scale:.3f}, band {end_band} at code {end_code} "
                  f"{(plant.frequency(end_band, end_code) / target(16) - 1) * 100:+.1f}% from the target")
        await bench.reset()
        stopped = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == 16 and r.index > bench.released + 40)
        if not case.check(stopped is not None, "search ended"):
            return
        records = [await bench.step() for _ in range(1000)]
        status = await bench.read(STATUS)
        case.check(status & BAND_SEARCH_FAILED, f"STATUS.band_search_failed set (STATUS {status:#x})")
        case.check(status >> STATE_SHIFT & 7 == SEARCH_FAILED_STATE, f"sequencer state {status >> STATE_SHIFT & 7}")
        case.check(not any(r.outputs.locked for r in records), "LOCKED stays low")
        held = {(r.outputs.band, r.outputs.fine_code, r.outputs.divide_ratio) for r in records}
        case.check(held == {(end_band, end_code, 16)}, f"held at band, code and ratio {sorted(held)[:3]}")

        # Recover with the bands back in reach and a RATIO write
        plant.scale = 1.0
        written = bench.cycles
        case.check(not await bench.write(RATIO, 16), "RATIO 16 accepted")
        record = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.locked)
        await judge_start(bench, case, 16, record, written)
        status = await bench.read(STATUS)
        case.check(not status & BAND_SEARCH_FAILED, f"flag cleared by the new search (STATUS {status:#x})")
    await run_case(f"target_out_of_reach_{corner}_{direction}", dut._log, body)


# A fine code that tunes the wrong way fails the gain reading, not the band search
@cocotb.test()
async def gain_read_reversed(dut):
    async def body(case):
        bench = Bench(dut, "tt")
        forward = bench.plant.frequency
        bench.plant.frequency = lambda band, code: forward(band, FINE_MAX - code)
        await bench.reset()
        closed = await bench.run(LOCK_CYCLES, until=lambda r: r.outputs.divide_ratio == 16 and r.index > bench.released + 40)
        if not case.check(closed is not None, "search and gain reading ended"):
            return
        status = await bench.read(STATUS)
        case.note(f"fine code wired backwards, STATUS {status:#x} after the gain reading")
        case.check(status & GAIN_READ_FAILED, f"STATUS.gain_read_failed set (STATUS {status:#x})")
        case.check(not status & BAND_SEARCH_FAILED, f"STATUS.band_search_failed clear (STATUS {status:#x})")
    await run_case("gain_read_reversed", dut._log, body)


# LOCKED held for 1 ms with the DCO's seeded phase noise 6 dB above the level at which jitter meets 14 ps (R24)
NOISE_DBC = -79.0
NOISE_HOLD_CYCLES = 62500
OLD_RULE_MISSES = 4


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"])
async def noise_hold(dut, corner):
    async def body(case):
        params = copy.deepcopy(load_corner(corner))
        params["dco_noise"] = {"phase_noise_dbc": NOISE_DBC, "offset_hz": 1e6, "carrier_hz": 1e9}
        bench = Bench(dut, corner, params=params, noise_seed=1)
        record = await start(bench, 16)
        if not case.check(record is not None, f"LOCKED at N = 16 with the DCO at {NOISE_DBC:.0f} dBc/Hz"):
            return
        low, searches, errors = [], [], []
        outside, old_drops, history = 0, 0, []
        for _ in range(NOISE_HOLD_CYCLES):
            r = await bench.step()
            if not r.outputs.locked:
                low.append(r.index)
            if r.outputs.divide_ratio == SEARCH_RATIO:
                searches.append(r.index)
            errors.append(r.lead - bench.plant.tdc.zero_skew)
            miss = not bench.plant.in_lock(r)
            outside += miss
            # Count where a rule of 4 misses in 16, judged by the plant, would have dropped lock
            history = (history + [miss])[-16:]
            if sum(history) >= OLD_RULE_MISSES:
                old_drops += 1
                history = []
        errors = np.array(errors)
        rms, peak = np.sqrt(np.mean(errors**2)), np.max(np.abs(errors))
        case.note(f"{NOISE_HOLD_CYCLES} cycles ({NOISE_HOLD_CYCLES * PERIOD * 1e3:.1f} ms): phase error {rms * 1e12:.1f} ps rms, "
                  f"{peak * 1e12:.0f} ps peak ({peak / bench.plant.tdc.step:.1f} steps), {outside} cycles outside two steps, "
                  f"where a rule of 4 such cycles in 16 would have dropped lock {old_drops} times")
        case.check(not low, f"LOCKED low in {len(low)} of {NOISE_HOLD_CYCLES} cycles" + (f", first at cycle {low[0]}" if low else ""))
        case.check(not searches, f"no band search ({len(searches)} cycles at the search ratio)")
    await run_case(f"noise_hold_{corner}", dut._log, body)
