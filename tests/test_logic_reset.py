"""Reset test of the top-level logic: no output bit may be unknown after reset."""
import pytest

from hunker_tick import reset_test

ROOT = reset_test.ROOT


def test_summary_is_required():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse("reset released\n$finish called")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse("samples 0 unknown bits 0\n")
    assert reset_test.parse("samples 907 unknown bits 3\n") == (907, 3)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_no_unknown_output(seed):
    print(f"running the reset test with seed {seed}")
    result = reset_test.run(cycles=300, seed=seed)
    print(result.log)
    assert result.samples > 900
    assert result.unknown_bits == 0


def test_undriven_output_is_counted():
    print("running the reset test on a wrapper that leaves tap undriven")
    result = reset_test.run(cycles=50, top="hunker_tick_logic_undriven",
                            extra_sources=[ROOT / "tests/cases/logic_reset_undriven.sv"])
    print(result.log)
    assert result.unknown_bits == result.samples


def test_missing_top_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(cycles=10, rtl=tmp_path)
