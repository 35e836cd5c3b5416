"""Loop filter arithmetic of the model against hand-computed steps."""
import numpy as np
import pytest

from model import filter as loop_filter
from model.filter import CODE_FRACTION, FRACTION, Filter, decode, edge_position, scales, slip_error

# Typical registers: 40 ps step, N = 16, 213.3 codes, gains 0.135 and 0.008
TYPICAL = dict(step_ratio=2621, ratio=16, gain_inverse=13653, prop_gain=8847, int_gain=524)


def test_scales_by_hand():
    # 2621 x 16 = 41936; x 13653 = 572552208; >> 10 = 559133
    # x 8847 >> 14 = 301919 and x 524 >> 14 = 17882 (real values 301934 and 17896)
    assert scales(**TYPICAL) == (301919, 17882)


def test_scales_saturate():
    assert scales(65535, 31, 65535, 65535, 65535) == (0xFFFFFF, 0xFFFFFF)


def test_default_gains():
    assert loop_filter.PROP_GAIN == 8847 and loop_filter.INT_GAIN == 524


def test_direct_scale_by_hand():
    # 301919 + 17882 + 128 = 319929, which is 1249 in 2^-12 code a quarter step
    assert loop_filter.direct_scale(301919, 17882) == 1249
    assert loop_filter.direct_scale(0xFFFFFF, 0xFFFFFF) == 0xFFFF


def test_two_steps_with_shaping():
    loop = Filter(301919, 17882, shaping=True)
    loop.preset(500)
    # output 500 x 2^12 - 8 x 1249 = 2038008, code 497 and residue 2296; integrator 500 x 2^20 - 8 x 17882
    assert loop.update(8) == 497
    assert loop.integrator == 524144944
    assert loop.residue == 2038008 - (497 << CODE_FRACTION) == 2296
    # 524144944 >> 8 = 2047441; plus 4 x 1249 and the residue gives 2054733, code 501
    assert loop.update(-4) == 501
    assert loop.integrator == 524216472
    assert loop.residue == 2054733 - (501 << CODE_FRACTION) == 2637


def test_code_follows_the_integrator_with_the_current_error():
    random = np.random.default_rng(5)
    loop = Filter(301919, 17882, shaping=False)
    loop.preset(500)
    for error in random.integers(-40, 41, 500):
        code = loop.update(int(error))
        assert abs(code - (loop.integrator - int(error) * 301919) / 2**FRACTION) <= 0.5 + abs(error) / 2**9


def test_rounding_without_shaping():
    loop = Filter(301919, 17882, shaping=False)
    loop.preset(500)
    # 2038008 + 2^11 = 2040056, which is code 498
    assert loop.update(8) == 498
    assert loop.residue == 0


def test_a_late_edge_raises_the_code():
    loop = Filter(301919, 17882)
    loop.preset(500)
    assert loop.update(-8) > 500


def test_code_saturates_and_drops_the_residue():
    loop = Filter(301919, 17882)
    loop.preset(1020)
    assert loop.update(-64) == 1023
    assert loop.residue == 0
    assert loop.integrator == (1020 << FRACTION) + 64 * 17882
    loop.preset(3)
    assert loop.update(64) == 0
    assert loop.integrator == (3 << FRACTION) - 64 * 17882
    loop.preset(0)
    assert loop.update(64) == 0
    assert loop.integrator == 0


def test_decode_subtracts_mid_code_and_dither():
    assert decode((1 << 20) - 1, 3) == (13, False)
    assert decode((1 << 16) - 1, 0) == (0, False)
    assert decode(0, 2) == (-66, True)
    assert decode(0xFFFF_FFFF, 1) == (63, True)


@pytest.mark.parametrize("word, position", [
    (0x0001_7FFF, 16), (0x0000_FFFE, 16), (0x0002_FFFF, 17), (0x0000_0002, 1), (0xFFFF_FFFE, 32),
    (0x7FFF_FFFF, 31), (0x0000_0001, 1), (0x8000_0000, 0), (0x0003_3FFF, 18),
])
def test_edge_position_rejects_single_bubbles(word, position):
    assert edge_position(word) == position


@pytest.mark.parametrize("error, saturated, moved, expected", [
    (-64, True, 0, -64), (63, True, 0, -64), (-66, True, 2, 64), (63, True, 4, 64),
    (-66, True, 1, -66), (63, True, 1, 63), (12, False, 0, 12), (12, False, 2, 12), (-64, True, 5, -64),
])
def test_slip_rule(error, saturated, moved, expected):
    assert slip_error(error, saturated, moved) == expected


def test_dither_source_sequence():
    source = loop_filter.DitherSource()
    codes = []
    for _ in range(9):
        codes.append(source.code)
        source.step()
    # the LFSR walks a single one from bit 0 to bit 8, so bit 0 gives code 1 and bit 7 code 2
    assert codes == [1, 0, 0, 0, 0, 0, 0, 2, 0]
    assert loop_filter.DitherSource(enable=False).code == 0
