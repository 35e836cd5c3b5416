"""Loop filter arithmetic of the model against hand-computed steps."""
import pytest

from model import filter as loop_filter
from model.filter import FRACTION, Filter, decode, scales, slip_error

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


def test_two_steps_with_shaping():
    loop = Filter(301919, 17882, shaping=True)
    loop.preset(500)
    # integrator 500 x 2^20 - 8 x 17882 = 524144944; output less 8 x 301919 = 521729592
    assert loop.update(8) == 497
    assert loop.integrator == 524144944
    assert loop.residue == 521729592 - (497 << FRACTION) == 587320
    # integrator + 4 x 17882 = 524216472; output + 4 x 301919 = 525424148; plus residue 526011468
    assert loop.update(-4) == 501
    assert loop.integrator == 524216472
    assert loop.residue == 674892


def test_rounding_without_shaping():
    loop = Filter(301919, 17882, shaping=False)
    loop.preset(500)
    # 521729592 + 2^19 = 522253880, which is code 498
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
