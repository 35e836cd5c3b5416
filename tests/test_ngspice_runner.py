# Runner tests
import pytest

from hunker_tick import ngspice


DIVIDER = """divider check
v1 top 0 1.8
r1 top mid 3k
r2 mid 0 1k
.control
op
let ratio = v(mid)/v(top)
echo "ratio = $&ratio"
.endc
.end
"""


def test_figure_is_read(tmp_path):
    print("running a resistor divider")
    figures, _ = ngspice.run(DIVIDER, tmp_path, "divider")
    assert figures["ratio"] == pytest.approx(0.25, rel=1e-6)


def test_swapped_resistors_give_other_figure(tmp_path):
    print("running the divider with its resistors swapped")
    figures, _ = ngspice.run(DIVIDER.replace("3k", "x").replace("1k", "3k").replace("x", "1k"), tmp_path, "swapped")
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-6)


def test_broken_deck_fails(tmp_path):
    print("running a deck with an unknown model")
    broken = DIVIDER.replace("r2 mid 0 1k", "m1 mid mid 0 0 nomodel w=1 l=1")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(broken, tmp_path, "broken")


def test_corner_needs_signoff(monkeypatch):
    print("asking for a corner outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_run_notes_its_own_cpu_time(tmp_path):
    print("reading the CPU time of one run from its log")
    _, text = ngspice.run(DIVIDER, tmp_path, "divider")
    assert 0 <= ngspice.run_cpu(text) < 60
    assert ngspice.run_cpu(text + "\nngspice CPU time: 12.50 s\n") == pytest.approx(12.5)
    with pytest.raises(ngspice.SimulationError, match="no CPU time"):
        ngspice.run_cpu("Total analysis time (seconds) = 0.01\n")


def test_runs_side_by_side_share_a_folder(tmp_path):
    print("two runs at once in one folder")
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda name: ngspice.run(DIVIDER, tmp_path, name)[0]["ratio"], ["first", "second"]))
    assert results == pytest.approx([0.25, 0.25])
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT
