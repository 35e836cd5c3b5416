# TDC decode and transfer fit
import numpy as np
import pytest

from hunker_tick import tdc


def thermometer(ones):
    return [1 if k < ones else 0 for k in range(tdc.WORD_BITS)]


@pytest.mark.parametrize("ones, code", [(0, -16), (1, -15), (16, 0), (19, 3), (31, 15), (32, 16)])
def test_clean_words_give_exact_codes(ones, code):
    print(f"decoding a clean word with {ones} ones")
    assert tdc.decode(thermometer(ones)) == code


def test_bubble_next_to_the_edge_keeps_the_count():
    print("decoding 20 ones with bits 19 and 20 swapped")
    word = thermometer(20)
    word[19], word[20] = 0, 1
    assert tdc.decode(word) == 4


def test_bubble_two_places_below_the_edge_keeps_the_count():
    print("decoding 12 ones with bit 10 cleared and bit 12 set")
    word = thermometer(12)
    word[10], word[12] = 0, 1
    assert tdc.decode(word) == -4


def test_numpy_booleans_are_words():
    print("decoding a word of numpy booleans")
    assert tdc.decode(np.array(thermometer(21)) > 0) == 5


def test_swapped_polarity_of_alternate_taps_is_refused():
    print("decoding a word whose odd bits kept the line's own polarity")
    word = thermometer(18)
    for k in range(1, tdc.WORD_BITS, 2):
        word[k] ^= 1
    with pytest.raises(tdc.DecodeError):
        tdc.decode(word)


def test_reversed_bus_is_refused():
    print("decoding a word with its bits in reverse order")
    with pytest.raises(tdc.DecodeError):
        tdc.decode(thermometer(10)[::-1])


def test_stray_bit_far_from_the_edge_is_refused():
    print("decoding 8 ones with a stray one at bit 25")
    word = thermometer(8)
    word[25] = 1
    with pytest.raises(tdc.DecodeError):
        tdc.decode(word)


@pytest.mark.parametrize("word", [thermometer(16)[:31], thermometer(16) + [0], [], None, "1" * 32,
                                  thermometer(16)[:15] + [0.5] + [0] * 16])
def test_short_long_or_garbled_words_are_refused(word):
    print(f"decoding a bad word: {word!r}")
    with pytest.raises(tdc.DecodeError):
        tdc.decode(word)


def staircase(step, zero, skews):
    """Codes of an ideal TDC: bins of one step, code 16 centred on the zero-code skew."""
    return np.clip(np.floor((skews - zero) / step + 16.5), 0, 32)


def test_fit_recovers_step_and_offset():
    print("fitting a synthetic 40 ps staircase centred on +73 ps")
    skews = tdc.transfer_skews(24, 500e-12)
    step, zero = tdc.fit_transfer(skews, staircase(40e-12, 73e-12, skews))
    assert step == pytest.approx(40e-12, rel=0.03)
    assert zero == pytest.approx(73e-12, abs=5e-12)


def test_fit_tells_steps_apart():
    print("fitting 31 ps and 52 ps staircases")
    skews = tdc.transfer_skews(24, 500e-12)
    fine, _ = tdc.fit_transfer(skews, staircase(31e-12, -20e-12, skews))
    coarse, _ = tdc.fit_transfer(skews, staircase(52e-12, -20e-12, skews))
    assert fine == pytest.approx(31e-12, rel=0.03)
    assert coarse == pytest.approx(52e-12, rel=0.03)


def test_fit_of_half_the_step_is_not_the_step():
    print("fitting a 20 ps staircase against a 40 ps expectation")
    skews = tdc.transfer_skews(24, 300e-12)
    step, _ = tdc.fit_transfer(skews, staircase(20e-12, 0.0, skews))
    assert step != pytest.approx(40e-12, rel=0.2)


def test_fit_ignores_saturated_codes():
    print("fitting a staircase that saturates at both ends")
    skews = tdc.transfer_skews(40, 1000e-12)
    step, zero = tdc.fit_transfer(skews, staircase(40e-12, -30e-12, skews))
    assert step == pytest.approx(40e-12, rel=0.03)
    assert zero == pytest.approx(-30e-12, abs=5e-12)


def test_fit_refuses_a_swapped_sign():
    print("fitting a staircase that falls as the divided edge leads")
    skews = tdc.transfer_skews(24, 500e-12)
    with pytest.raises(tdc.DecodeError):
        tdc.fit_transfer(skews, staircase(40e-12, 0.0, -skews))


@pytest.mark.parametrize("skews, codes", [([], []), ([1e-12, 2e-12], [16, 17]), ([0.0] * 5, [16] * 4),
                                          ([0.0, 1e-11, np.nan, 3e-11, 4e-11], [15, 16, 17, 18, 19]),
                                          ([0.0, 1e-11, 2e-11, 3e-11], [0, 32, 0, 32])])
def test_fit_refuses_short_or_garbled_records(skews, codes):
    print(f"fitting a bad record of {len(skews)} skews")
    with pytest.raises(tdc.DecodeError):
        tdc.fit_transfer(skews, codes)


def test_fit_refuses_scattered_codes():
    print("fitting codes that do not follow the skew")
    skews = tdc.transfer_skews(24, 500e-12)
    codes = np.random.default_rng(3).integers(1, 32, skews.size)
    with pytest.raises(tdc.DecodeError):
        tdc.fit_transfer(skews, codes)


def test_transfer_in_two_sweeps_reads_every_skew_once(monkeypatch, tmp_path):
    print("a transfer of 12 skews split into two sweeps, with a TDC of 40 ps steps")
    swept = []

    def fake_record(settings, workdir, skews, name, period, dither, end_early):
        swept.append((name, list(skews)))
        codes = [int(np.clip(np.floor((skew - 20e-12) / 40e-12 + 0.5) + 16, 0, 32)) for skew in skews]
        return list(skews), codes

    monkeypatch.setattr(tdc, "transfer_record", fake_record)
    whole = tdc.measure_transfer({"name": "tt", "vdd": 1.8}, tmp_path, points=12, parts=1)
    split = tdc.measure_transfer({"name": "tt", "vdd": 1.8}, tmp_path, points=12, parts=2)
    names = sorted(name for name, _ in swept[1:])
    assert names == ["tdc_transfer_d0_0", "tdc_transfer_d0_1"]
    assert sorted(skew for _, skews in swept[1:] for skew in skews) == pytest.approx(sorted(swept[0][1]))
    assert split["step_ps"] == pytest.approx(whole["step_ps"]) and split["zero_skew_ps"] == pytest.approx(whole["zero_skew_ps"])
    assert whole["step_ps"] == pytest.approx(40, rel=0.1)
    with pytest.raises(ValueError):
        tdc.measure_transfer({"name": "tt", "vdd": 1.8}, tmp_path, points=12, parts=0)
