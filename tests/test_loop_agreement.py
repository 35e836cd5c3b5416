"""Known answers for the model agreement figure."""
import numpy as np
import pytest

from hunker_tick.agreement import AgreementError, model_error_pct

STEP = 300e-12 * 0.6 ** np.arange(16)


def test_identical_responses_agree():
    print("identical responses")
    assert model_error_pct(STEP, STEP.copy(), 16) == 0


def test_doubled_response_in_both_orders():
    print("a response scaled by 2, both orders")
    assert model_error_pct(STEP, 2 * STEP, 16) == pytest.approx(100, rel=1e-12)
    assert model_error_pct(2 * STEP, STEP, 16) == pytest.approx(50, rel=1e-12)


def test_one_cycle_shift_in_both_orders():
    print("a one-cycle shift of a single pulse and of a ramp")
    pulse = np.array([1.0, 0, 0, 0])
    late = np.array([0, 1.0, 0, 0])
    assert model_error_pct(pulse, late, 4) == pytest.approx(100 * np.sqrt(2), rel=1e-12)
    ramp = np.array([4.0, 3, 2, 1])
    shifted = np.array([5.0, 4, 3, 2])
    # difference 1 every cycle against rms(4, 3, 2, 1) = sqrt(7.5), and sqrt(13.5) the other way
    assert model_error_pct(ramp, shifted, 4) == pytest.approx(100 / np.sqrt(7.5), rel=1e-12)
    assert model_error_pct(shifted, ramp, 4) == pytest.approx(100 / np.sqrt(13.5), rel=1e-12)


def test_sign_error_counts_twice():
    print("a response of the wrong sign")
    assert model_error_pct(STEP, -STEP, 16) == pytest.approx(200, rel=1e-12)


def test_only_the_window_counts():
    print("cycles past the window are ignored")
    model = STEP.copy()
    model[10:] += 1e-9
    assert model_error_pct(STEP, model, 10) == 0
    assert model_error_pct(STEP, model, 11) > 100


def test_missing_short_or_garbled_responses_fail():
    print("missing, short and garbled responses")
    with pytest.raises(AgreementError, match="model response is missing"):
        model_error_pct(STEP, None, 16)
    with pytest.raises(AgreementError, match="transistor response is missing"):
        model_error_pct(None, STEP, 16)
    with pytest.raises(AgreementError, match="fewer than 16"):
        model_error_pct(STEP, STEP[:15], 16)
    with pytest.raises(AgreementError, match="fewer than 16"):
        model_error_pct(STEP[:12], STEP, 16)
    with pytest.raises(AgreementError, match="without a phase error"):
        model_error_pct(STEP, np.where(np.arange(16) == 3, np.nan, STEP), 16)
    with pytest.raises(AgreementError, match="zero"):
        model_error_pct(np.zeros(16), STEP, 16)
    with pytest.raises(AgreementError, match="one value a cycle"):
        model_error_pct(STEP.reshape(4, 4), STEP, 4)
