"""The dco bench's load against the divider netlist."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Divider nets as the bench names them; cell 1 ends the chain, so its mod_in is the supply
BENCH_NETS = {
    "vdd": "vdd_aux", "vss": "0", "in": "div_in", "clk0": "div_clk0",
    "ratio0": "ratio_lo", "ratio1": "ratio_lo", "mod0": "div_mod0", "mod1": "div_mod1",
    "fo0": "div_fo0", "fo1": "div_fo1", "mod2": "vdd_aux",
}
COPIED = ("xinput", "xcell0", "xcell1")


def instances(text):
    """Instance lines by name, split into fields."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0].lower()] = fields
    return found


def mismatches(divider_text, bench_text):
    """Copied instances whose nets or sizes differ from the divider's."""
    divider, bench = instances(divider_text), instances(bench_text)
    missing = [name for name in COPIED if name not in divider or name not in bench]
    if missing:
        raise ValueError(f"instances missing: {missing}")
    differ = []
    for name in COPIED:
        expected = [BENCH_NETS.get(field, field) if field.count("=") == 0 and k > 0 else field
                    for k, field in enumerate(divider[name])]
        if bench[name] != expected:
            differ.append(name)
    return differ


def test_bench_loads_the_restore_with_the_divider_front():
    print("comparing the dco bench's divider front with the divider netlist")
    divider = (ROOT / "spice/divider.spice").read_text()
    bench = (ROOT / "benches/dco.sp").read_text()
    assert mismatches(divider, bench) == []


def test_bench_includes_the_divider_netlist():
    print("the dco bench takes the input buffer from the divider netlist")
    bench = (ROOT / "benches/dco.sp").read_text()
    assert ".include ../spice/divider.spice" in bench
    assert "divider_input" in instances(bench)["xinput"]


def test_changed_connection_is_found():
    print("moving cell 0's clock in the bench")
    divider = (ROOT / "spice/divider.spice").read_text()
    bench = (ROOT / "benches/dco.sp").read_text()
    changed = bench.replace("xcell0 vdd_aux 0 div_clk0 ", "xcell0 vdd_aux 0 div_in ")
    assert changed != bench
    assert mismatches(divider, changed) == ["xcell0"]


def test_missing_instance_fails():
    print("dropping cell 1 from the bench")
    divider = (ROOT / "spice/divider.spice").read_text()
    bench = "\n".join(line for line in (ROOT / "benches/dco.sp").read_text().splitlines()
                      if not line.startswith("xcell1"))
    with pytest.raises(ValueError):
        mismatches(divider, bench)


def control_measures(text):
    """The control section's measure lines, split into fields."""
    control = text.split(".control", 1)[1]
    return [line.split() for line in control.splitlines() if line.strip().startswith("meas tran")]


def test_autostop_measure_repeats_the_last_edge_of_four_periods():
    print("comparing the bench's .meas line with its own measure of the last edge")
    bench = (ROOT / "benches/dco.sp").read_text()
    netlist = bench.split(".control", 1)[0]
    lines = [line.split() for line in netlist.splitlines() if line.lower().startswith(".meas")]
    assert lines == [[".meas", "tran", "t_last", "when", "v(clk_out)={vdd/2}", "rise=6", "td=3e-9"]]

    # Same edge, level and delay as the control section's t_last at four periods
    last = [fields for fields in control_measures(bench) if fields[2] == "t_last"]
    assert last == [["meas", "tran", "t_last", "when", "v(clk_out)=$&vhalf", "rise=$&rise_last", "td=3e-9"]]
    assert "let vhalf = vsup/2" in bench
    assert "let vsup = @vdd[dc]" in bench
    assert "let cycles = 4\n" in bench
    assert "let rise_last = cycles + 2" in bench


def test_longer_runs_turn_autostop_off():
    print("the 16-period run must not end at the fourth period")
    bench = (ROOT / "benches/dco.sp").read_text()
    control = bench.split(".control", 1)[1]
    assert "set autostop" in control
    unset = control.index("unset autostop")
    guard = control.rindex("if cycles > 4", 0, unset)
    transient = control.index("tran $&tstep", unset)
    assert guard < unset < transient
    assert control.index("set autostop", transient) > transient


def test_saved_vectors_cover_every_measure():
    print("every vector that a measure reads must be saved")
    bench = (ROOT / "benches/dco.sp").read_text()
    saved = next(line.split()[1:] for line in bench.splitlines() if line.startswith("save "))
    read = set()
    for fields in control_measures(bench):
        for field in fields[3:]:
            for vector in ("v(clk_out)", "i(vdd)"):
                if vector in field:
                    read.add(vector)
    names = {"v(clk_out)": "clk_out", "i(vdd)": "vdd#branch"}
    assert read == {"v(clk_out)", "i(vdd)"}
    assert sorted(names[vector] for vector in read) == sorted(saved)
