# Characterizer bench's time-step comb
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches/characterizer_body.spice"


def control():
    text = BODY.read_text()
    return text[text.index(".control"):text.index(".endc")]


def settings():
    """The corners of the settings PWL, by time."""
    line = next(line for line in BODY.read_text().splitlines() if line.startswith("vsettings"))
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return {int(values[k]): values[k + 1] for k in range(0, len(values), 2)}


def test_margin_reaches_the_control_section():
    print("the comb margin must be the settings PWL's value that the control section reads")
    assert settings()[7] == "{comb_margin}"
    assert "let margin = timing[15]" in control()
    assert re.search(r"^\.param comb_margin=0\.8n$", BODY.read_text(), re.MULTILINE)


def test_every_reading_starts_with_the_whole_window():
    print("the lead-in frame of every reading must be combed over the whole window")
    text = control()
    reading = text.index("let released = opening + number*period*tref")
    assert text.index("let line_teeth = long", reading) < text.index("while frame_number le counted", reading)


def test_line_delay_is_measured_and_checked():
    print("a failed measure of the line delay must leave the whole window")
    text = control()
    cleared = text.index("let line_arrival = -1")
    measured = text.index("meas tran line_arrival when v(xchr.line_out)")
    checked = text.index("if line_arrival gt sent_at")
    sized = text.index("let line_teeth = ceil((line_arrival - sent_at + margin)/spacing)")
    capped = text.index("if line_teeth gt long")
    assert cleared < measured < checked < sized < capped
    assert "if frame_number eq 0" in text[:measured]
    assert "let sent_at = released + 2*tref" in text[:measured]


def test_windows_follow_the_selected_edge():
    print("the line's comb must follow the edge that the frame selects, the pump's edges their own combs")
    text = control()
    assert "let short = floor(1.6n/spacing)" in text
    assert "let pump_only = floor(1.2n/spacing)" in text
    assert "let sends = (window eq 1)*(after_one gt 0) + (window eq 2)*(after_one eq 0)" in text
    assert "let teeth = line_teeth*sends + pump_only*(window eq 2)*(sends eq 0) + short*(window gt 2)" in text
    # evaluate the rule for both kinds of frame
    line_teeth, pump_only, short = 40, 15, 20
    for after_one, expected in ((0, [0, 40, 20, 20]), (1, [40, 15, 20, 20])):
        teeth = []
        for window in range(1, 5):
            sends = (window == 1) * (after_one > 0) + (window == 2) * (after_one == 0)
            teeth.append(line_teeth * sends + pump_only * (window == 2) * (sends == 0) + short * (window > 2))
        assert teeth == expected
