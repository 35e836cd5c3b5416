"""Closed-loop deck: the analog blocks, the logic in d_cosim and the stimulus around them."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from hunker_tick import cosim

REFERENCE = 62.5e6
PERIOD = 1 / REFERENCE
RATIO = 16
RATIO_BITS = 5
# Reference edge of the first filtered sample: the logic leaves reset on edge 1 and starts from the
# manual settings, so the word of that edge is the first that the filter takes
PRESET_CYCLES = 1
# The code taken a quarter period after reference edge k answers the error at edge k - CODE_LAG: the word
# is captured on the falling edge after its sample and the code registered on the next falling edge
CODE_LAG = 2
REFERENCE_EDGE = 100e-12
BRIDGE_EDGE = 100e-12
# The logic sets its outputs when the wrapper's reset pulse starts, 1 ps into the run
LOGIC_START = 2e-12
FINE_BITS = 10
BAND_BITS = 5
WORD_BITS = 32
TRANSISTOR_BLOCKS = ("dco", "divider", "tdc", "characterizer")

# Largest time step and options of every transistor run of the loop bench. The oscillator fixture,
# the placement run and the loop deck share them, so the DCO runs at the same frequency in all three.
# Device bypass is left off, because it makes the DCO's frequency depend on the rest of the deck.
MAX_STEP = 30e-12
OPTIONS = "method=trap klu reltol=2e-3"
# Operating point of the placement runs and loop decks by source stepping alone. Direct Newton fails on
# these decks, and at ff_cold gmin stepping took five times the iterations. The placement run takes the
# same path, so that its divider starts in the same state as the loop deck's
OPERATING_POINT = "noopiter gminsteps=0"

# Gate loads that the placement run puts in place of the TDC and the characterizer: the TDC's
# input inverters and the clock pins of the characterizer's five kit flops, about 1.8 fF each
REFERENCE_PINS = "11f"
TDC_DIV_PIN = "1.8f"


@dataclass
class LoopSetup:
    """Everything a loop deck depends on."""
    vdd: float
    band: int
    preset_code: int
    step_ratio: int
    gain_inverse: int
    reference_delay: float
    stop: float
    max_step: float = MAX_STEP
    transistors: tuple = TRANSISTOR_BLOCKS
    prologue: str = ""
    spice_dir: Path = cosim.ROOT / "spice"
    image: str = "loop_cosim.vvp"
    table: str = "loop.txt"
    ic: dict = field(default_factory=dict)
    options: str = OPTIONS
    title: str = "hunker_tick closed loop on transistors"
    # behavioural stand-ins, used only by the development loop
    f_mid: float = 1.0e9
    gain: float = 0.3e9 / 1024
    phase0: float = 0.0
    tdc_step: float = 40e-12
    # behavioural DCO through the oscillator's readings: (fine code, frequency) pairs in rising code
    dco_curve: tuple = ()
    # start from the initial conditions without an operating point
    uic: bool = False


def bus(name, width):
    return " ".join(f"{name}{k}" for k in range(width - 1, -1, -1))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def logic_parameters(setup):
    """Register reset values that the wrapper gives the logic for this run."""
    return {"BAND": setup.band, "PRESET_CODE": setup.preset_code, "STEP_RATIO": setup.step_ratio,
            "GAIN_INVERSE": setup.gain_inverse, "RATIO": RATIO}


# Logic outputs that enter the analog blocks, each bit through its own kit buffer
DRIVEN = (("band", BAND_BITS, "sky130_fd_sc_hd__buf_2"), ("fine", FINE_BITS, "sky130_fd_sc_hd__buf_2"),
          ("ratio", RATIO_BITS, "sky130_fd_sc_hd__buf_1"), ("dither", 2, "sky130_fd_sc_hd__buf_1"),
          ("tap", 1, "sky130_fd_sc_hd__buf_1"), ("cal_omit", 1, "sky130_fd_sc_hd__buf_1"),
          ("int_reset", 1, "sky130_fd_sc_hd__buf_1"))


def driven_nodes(name, width):
    return [name] if width == 1 else [f"{name}{k}" for k in range(width - 1, -1, -1)]


# Levels that the logic drives from its reset: dither from the LFSR's first state, and the characterizer's
# integrator held in reset at tap 0
RESET_LEVELS = {"dither": 1, "tap": 0, "cal_omit": 0, "int_reset": 1}


def held_levels(setup):
    """Operating-point levels of the buffered logic outputs, as the logic drives them from reset."""
    levels = {}
    values = {"band": setup.band, "ratio": RATIO, **RESET_LEVELS}
    for name, width, _ in DRIVEN:
        if name not in values:
            continue
        for node, level in zip(driven_nodes(name, width), bits(values[name], width)):
            levels[node] = setup.vdd if level else 0
    return levels


def tie(name, values, supply="vdd"):
    """A kit tie cell and the nodes that carry the given constant levels."""
    line = f"x{name}_tie vss vss {supply} {supply} {name}_high {name}_low sky130_fd_sc_hd__conb_1"
    return line, " ".join(f"{name}_high" if value else f"{name}_low" for value in values)


def reference_section(setup):
    width = PERIOD / 2 - REFERENCE_EDGE
    return [
        "* reference: pulse source behind 50 ohm and two kit inverters",
        f"vref_source ref_source 0 pulse(0 {setup.vdd} {setup.reference_delay} {REFERENCE_EDGE} {REFERENCE_EDGE} {width} {PERIOD})",
        "rref_source ref_source ref_drive 50",
        "xref_inv ref_drive vss vss vdd_stimulus vdd_stimulus ref_b sky130_fd_sc_hd__inv_2",
        "xref_buf ref_b vss vss vdd_stimulus vdd_stimulus ref sky130_fd_sc_hd__clkinv_4",
        "cw_ref ref vss 20f $ 150 um of met2 to the TDC, the characterizer and the logic",
    ]


def logic_section(setup):
    """The product's logic in d_cosim: analog edges in at vdd/2, its outputs through kit buffers."""
    if "tdc" not in setup.transistors:
        raise MissingBlock("the product's logic takes the TDC word, so the TDC runs on transistors")
    outputs_d = " ".join(f"{node}_d" for name, width, _ in DRIVEN for node in driven_nodes(name, width))
    outputs_l = " ".join(f"{node}_l" for name, width, _ in DRIVEN for node in driven_nodes(name, width))
    word = bus("tdc_word", WORD_BITS)
    word_d = bus("word_d", WORD_BITS)
    # Give the logic's outputs 0 V at the operating point, where their state is still unknown, because
    # the default of 0.5 V starts every kit buffer behind a bridge halfway through its transition
    lines = [
        "* logic in d_cosim, analog edges in at vdd/2",
        f".model into_logic adc_bridge(in_low={setup.vdd / 2} in_high={setup.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model out_of_logic dac_bridge(out_low=0 out_high={setup.vdd} out_undef=0 t_rise={BRIDGE_EDGE} "
        f"t_fall={BRIDGE_EDGE})",
        f'.model loop_logic d_cosim simulation="{cosim.IVLNG}" sim_args=["{setup.image}"] delay=1e-12',
        f"ainto [ref div_clk {word} chr_bit_logic] [ref_d div_d {word_d} chr_bit_d] into_logic",
        f"alogic [ref_d div_d {word_d} chr_bit_d] [{outputs_d} locked_d] loop_logic",
        f"aout [{outputs_d} locked_d] [{outputs_l} locked] out_of_logic",
        "clocked locked vss 1f $ status output, observed only",
        "* logic outputs through kit buffers, on the logic's own supply",
    ]
    for name, width, cell in DRIVEN:
        for node in driven_nodes(name, width):
            lines.append(f"x{node}_buf {node}_l vss vss vdd_logic vdd_logic {node} {cell}")
    return lines


def dco_section(setup):
    fine = bus("fine", FINE_BITS)
    band = bus("band", BAND_BITS)
    if "dco" in setup.transistors:
        return [
            "* oscillator: fine DAC, ring, two restore stages, buffer into the serializer root",
            f"xdac vdd vss ibias_p {fine} fine_i fine_dac",
            f"xcore vdd vss ibias_p {band} fine_i ring dco_core",
            "xrestore_clock vdd vss ring ring_clock dco_restore",
            "xrestore_divider vdd vss ring dco_div dco_restore",
            "xbuffer vdd vss ring_clock clk_out clk_buffer",
            "cw_ring_clock ring_clock vss 5f $ 30 um of met1 from the restore stage to the buffer",
            "cw_dco_div dco_div vss 10f $ 80 um of met2 from the restore stage to the divider",
            "xserializer0 clk_out vss vss vdd_load vdd_load serializer0 sky130_fd_sc_hd__clkbuf_16",
            "xserializer1 clk_out vss vss vdd_load vdd_load serializer1 sky130_fd_sc_hd__clkbuf_16",
            "cw_serializer clk_out vss 100f $ serializer clock root wire",
        ]
    code = " + ".join(f"v(fine{k}) * {1 << k}" for k in range(FINE_BITS))
    if setup.dco_curve:
        points = ", ".join(f"{code}, {value:.9g}" for code, value in setup.dco_curve)
        frequency = f"pwl(v(code), {points})"
    else:
        frequency = f"{setup.f_mid} + {setup.gain} * (v(code) - 512)"
    # Interpolate linearly between the readings, so the DCO meets every reading exactly
    lines = [
        "* behavioural DCO: phase integrator in cycles of the DCO, the band's loads only",
        f"bcode code 0 v = ({code}) / {setup.vdd}",
        f"bphase 0 phase i = ({frequency}) * 1e-9",
        "cphase phase 0 1n",
    ]
    lines += [f"cgate_band{k} band{k} vss 2f $ bank switch gates" for k in range(BAND_BITS)]
    # Draw the ring's edges only for a divider on transistors, because they set the time step
    if "divider" in setup.transistors:
        lines += [
            f"bring ring_b 0 v = {setup.vdd / 2} - {setup.vdd / 2} * tanh(sin(2 * pi * v(phase)) / 0.05)",
            "xring_inv ring_b vss vss vdd vdd dco_div sky130_fd_sc_hd__clkinv_2",
            "cw_dco_div dco_div vss 5f $ divider input wire",
        ]
    return lines


def bias_section(setup):
    if not {"dco", "characterizer"} & set(setup.transistors):
        return []
    return ["* bias reference", "xbias vdd vss ibias_n ibias_p bias_ref"]


def divider_section(setup):
    ratio = bus("ratio", RATIO_BITS)
    if "divider" in setup.transistors:
        return [
            "* divider at the logic's ratio",
            f"xdivider vdd vss dco_div {ratio} div_clk divider",
        ]
    # Divide by the fixed ratio, because the buffered ratio bits settle only after the first time point;
    # the bench checks the logic's ratio from the saved bits instead
    lines = ["* behavioural divider on the DCO phase"]
    lines += [f"cgate_ratio{k} ratio{k} vss 2f $ divider cell gates" for k in range(RATIO_BITS)]
    # Give the divided edge about 1 ns of ramp, which the kit inverters sharpen, so that time steps of 100 ps
    # still place its crossing
    return lines + [
        f"bdivider div_raw 0 v = {setup.vdd / 2} + {setup.vdd / 2} * tanh(sin(2 * pi * v(phase) / {RATIO}) / 0.2)",
        "xdiv_inv div_raw vss vss vdd vdd div_b sky130_fd_sc_hd__clkinv_2",
        "xdiv_buf div_b vss vss vdd vdd div_clk sky130_fd_sc_hd__clkinv_2",
    ]


def tdc_section(setup):
    if "tdc" not in setup.transistors:
        return ["* behavioural TDC inside the logic model", "cw_div div_clk vss 5f $ TDC input estimate"]
    return [
        "* TDC, its word into the logic",
        f"xtdc vdd vss ref div_clk dither1 dither0 {bus('tdc_word', WORD_BITS)} tdc",
        "cw_div div_clk vss 10f $ 80 um of met2 from the divider to the TDC",
    ]


def characterizer_section(setup):
    # Hold the comparator bit low without the characterizer, whose first reading ends thousands of
    # reference cycles after the start and so cannot act on the loop within a run
    if "characterizer" not in setup.transistors:
        return [
            "* characterizer left out, its comparator bit held low by a kit tie cell",
            "xchr_tie vss vss vdd vdd chr_high chr_bit sky130_fd_sc_hd__conb_1",
            "xchr_load chr_bit vss vss vdd_logic vdd_logic chr_bit_logic sky130_fd_sc_hd__buf_1",
            "* its five flops stay on the reference as its clock load, held as in its reset",
            "xchr_sync ref chr_bit chr_high chr_bit vss vss vdd vdd chr_sync chr_sync_b sky130_fd_sc_hd__dfbbn_1",
            "xchr_johnson0 ref chr_bit chr_bit vss vss vdd vdd chr_q0 sky130_fd_sc_hd__dfrtp_1",
            "xchr_johnson1 ref chr_bit chr_bit vss vss vdd vdd chr_q1 sky130_fd_sc_hd__dfrtp_1",
            "xchr_bit ref chr_bit chr_bit vss vss vdd vdd chr_bit_q sky130_fd_sc_hd__dfrtn_1",
            "xchr_omit ref chr_bit chr_bit vss vss vdd vdd chr_omit sky130_fd_sc_hd__dfrtn_1",
        ]
    return [
        "* characterizer under the logic's controller",
        "xcharacterizer vdd vss ibias_n ibias_p ref tap cal_omit int_reset vref chr_bit characterizer",
        "xchr_load chr_bit vss vss vdd_logic vdd_logic chr_bit_logic sky130_fd_sc_hd__buf_1",
    ]


def includes(setup):
    names = []
    if "divider" in setup.transistors:
        names += ["divider"]
    if "tdc" in setup.transistors:
        names += ["tdc"]
    if "characterizer" in setup.transistors:
        names += ["replica_line", "characterizer"]
    return [f".include {setup.spice_dir / name}.spice" for name in names]


KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)


class MissingBlock(cosim.CosimError):
    pass


def included_texts(setup):
    """Text of every block file that the deck includes."""
    texts = []
    for line in includes(setup):
        path = Path(line.split(None, 1)[1])
        if not path.is_file():
            raise MissingBlock(f"the loop deck includes {path.name}, which is not in {path.parent}")
        texts.append(path.read_text())
    return texts


def kit_cell_names(setup, texts=()):
    """Kit standard cells that the deck, its included blocks and the given texts instantiate."""
    sources = [build(setup)] + included_texts(setup) + list(texts)
    names = set()
    for text in sources:
        for line in text.splitlines():
            if line.lstrip().lower().startswith("x"):
                names.update(name.lower() for name in KIT_CELL.findall(line))
    return sorted(names)


def saved_vectors(setup):
    vectors = ["v(ref)", "v(div_clk)"] + [f"v(fine{k})" for k in range(FINE_BITS)]
    vectors += [f"v(band{k})" for k in range(BAND_BITS)] + [f"v(ratio{k})" for k in range(RATIO_BITS)]
    vectors += ["v(locked)", "i(vsupply)"]
    if "dco" in setup.transistors:
        vectors += ["v(clk_out)"]
    return vectors


def build(setup):
    """The deck text."""
    lines = [f"* {setup.title}", setup.prologue.rstrip()]
    lines += includes(setup)
    lines += [
        "* supplies: the IP, the stimulus, the logic's output drivers and the serializer load",
        f"vsupply vdd 0 {setup.vdd}",
        "vground vss 0 0",
        f"vstimulus vdd_stimulus 0 {setup.vdd}",
        f"vlogic vdd_logic 0 {setup.vdd}",
        f"vload vdd_load 0 {setup.vdd}",
    ]
    for section in (reference_section, logic_section, bias_section, dco_section, divider_section, tdc_section,
                    characterizer_section):
        lines += [""] + section(setup)
    # Hold the first ring stage's output and header node low through the operating point, a static state that
    # the stage does not fight, so that the ring starts as the header charges. Hold the fine code at its preset
    # there, because the logic's bridges drive their outputs only from the first time point
    ic = {**held_levels(setup), **setup.ic}
    if "dco" in setup.transistors:
        ic["xcore.n1"] = 0
        ic["xcore.h1"] = 0
    for k, level in enumerate(reversed(bits(setup.preset_code, FINE_BITS))):
        ic[f"fine{k}"] = setup.vdd * level
    if ic:
        lines += ["", ".ic " + " ".join(f"v({node})={value}" for node, value in ic.items())]
    vectors = saved_vectors(setup)
    lines += [
        "",
        f".option {setup.options}",
    ] + ([] if setup.uic else [f".option {OPERATING_POINT}"]) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* keep the default truncation tolerance, which XSPICE devices would lower to 1 for the whole circuit",
        "set xtrtol=7",
        "save " + " ".join(vectors),
        f"tran {setup.max_step} {setup.stop} 0 {setup.max_step}" + (" uic" if setup.uic else ""),
        "rusage all",
        f"wrdata {setup.table} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def placement_deck(setup):
    """Oscillator and divider at the preset code without the logic, the TDC or the characterizer.

    Until the first filtered sample the loop is open and these blocks alone set the divided edges,
    so this short run places the phase error of the whole deck.
    """
    lines = [f"* {setup.title}: divided edges at the preset", setup.prologue.rstrip()]
    if "divider" in setup.transistors:
        lines += [f".include {setup.spice_dir / 'divider'}.spice"]
    lines += [
        "* supplies as in the loop deck",
        f"vsupply vdd 0 {setup.vdd}",
        "vground vss 0 0",
        f"vstimulus vdd_stimulus 0 {setup.vdd}",
        f"vlogic vdd_logic 0 {setup.vdd}",
        f"vload vdd_load 0 {setup.vdd}",
        "",
    ] + reference_section(setup) + [
        f"cload_ref ref vss {REFERENCE_PINS} $ TDC input and the characterizer's flop clocks",
        "",
        "* band, preset code and ratio through the loop's kit buffers, from sources that rise as the",
        "* logic's bridges do at the start, so that the oscillator and divider start as in the loop deck",
    ]
    for name, value, width in (("band", setup.band, BAND_BITS), ("fine", setup.preset_code, FINE_BITS),
                               ("ratio", RATIO, RATIO_BITS)):
        cell = next(cell for driven, _, cell in DRIVEN if driven == name)
        for node, level in zip(driven_nodes(name, width), bits(value, width)):
            high = setup.vdd if level else 0
            lines.append(f"v{node}_drive {node}_l 0 pwl(0 0 {LOGIC_START:g} 0 {LOGIC_START + BRIDGE_EDGE:g} {high})")
            lines.append(f"x{node}_buf {node}_l vss vss vdd_logic vdd_logic {node} {cell}")
    lines += [""] + bias_section(setup) + [""] + dco_section(setup) + [""] + divider_section(setup) + [
        "cw_div div_clk vss 10f $ 80 um of met2 from the divider to the TDC",
        f"cload_div div_clk vss {TDC_DIV_PIN} $ TDC input",
        "",
    ]
    ic = {**held_levels(setup), **setup.ic}
    for k, level in enumerate(reversed(bits(setup.preset_code, FINE_BITS))):
        ic[f"fine{k}"] = setup.vdd * level
    if "dco" in setup.transistors:
        ic["xcore.n1"] = 0
        ic["xcore.h1"] = 0
    if ic:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in ic.items()))
    lines += [f".option {setup.options}"] + ([] if setup.uic else [f".option {OPERATING_POINT}"]) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div_clk)",
        f"tran {setup.max_step} {setup.stop} 0 {setup.max_step}" + (" uic" if setup.uic else ""),
        f"wrdata {setup.table} v(ref) v(div_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# A rejected time point after the logic has taken an input edge: the shim cannot step back, and the edge
# comes again at the repeated point, so the logic sees it once.
TIME_REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!$")


def time_reversals(text):
    return sum(1 for line in text.splitlines() if TIME_REVERSAL.match(line))


def table_names(setup):
    """Column names of the saved table after time."""
    names = []
    for vector in saved_vectors(setup):
        names.append(vector[2:-1].replace("vsupply", "supply_current"))
    return names
