import numpy as np
import pytest

from measure.lock import LockError, judge, offsets, residual

PERIOD = 32e-9


def loop(offset_of, cycles=60, ratio=32, skip=None):
    ref = np.arange(cycles) * PERIOD + 10e-9
    fb = np.array([edge + offset_of(index) for index, edge in enumerate(ref)])
    vco = np.concatenate([edge + np.arange(ratio) * PERIOD / ratio + 0.1e-9 for edge in ref])
    if skip is not None:
        vco = np.delete(vco, skip)
    return ref, fb, vco


def settle(index):
    return 30e-12 + 470e-12 * np.exp(-index / 5)


def test_settled_loop():
    ref, fb, vco = loop(settle)
    result = judge(ref, fb, vco, 32, step_time=ref[0])
    assert result.locked
    assert result.static_phase == pytest.approx(30e-12, abs=1e-12)
    # the error falls under 50 ps of 30 ps after 5 ln(470 / 50) = 11.2 cycles
    assert result.settling == pytest.approx(12 * PERIOD)


def test_sign_of_a_leading_feedback():
    ref, fb, vco = loop(lambda index: -40e-12)
    assert judge(ref, fb, vco, 32, step_time=ref[0]).static_phase == pytest.approx(-40e-12)


def test_ringing_is_not_locked():
    ref, fb, vco = loop(lambda index: 100e-12 * np.sin(index / 3))
    result = judge(ref, fb, vco, 32, step_time=ref[0])
    assert not result.locked
    assert "spread" in result.reason


def test_a_missing_oscillator_edge():
    ref, fb, vco = loop(settle, skip=-40)
    result = judge(ref, fb, vco, 32, step_time=ref[0])
    assert not result.locked
    assert "31" in result.reason


def test_wrong_ratio():
    ref, fb, vco = loop(settle, ratio=24)
    assert not judge(ref, fb, vco, 32, step_time=ref[0]).locked
    assert judge(ref, fb, vco, 24, step_time=ref[0]).locked


def test_a_missing_feedback_edge():
    ref, fb, vco = loop(settle)
    fb = np.delete(fb, len(fb) - 5)
    assert not judge(ref, fb, vco, 32, step_time=ref[0]).locked


def test_offsets_pair_the_nearest_edge():
    edges, error = offsets([0, 32e-9, 64e-9], [1e-9, 31e-9, 65e-9])
    assert np.allclose(error, [1e-9, -1e-9, 1e-9])


@pytest.mark.parametrize("ref", [[0.0], [0, 0, 1e-9], [0, float("nan"), 2e-9]])
def test_garbled_edges(ref):
    with pytest.raises(LockError):
        offsets(ref, [1e-9])


def test_judge_without_oscillator_edges():
    ref, fb, _ = loop(settle)
    result = judge(ref, fb, None, 32, step_time=ref[0])
    assert result.locked and result.counts == []
    assert result.static_phase == pytest.approx(30e-12, abs=1e-12)


def tail(static, amplitude, tau, cycles=400):
    return static + amplitude * np.exp(-np.arange(cycles) * PERIOD / tau)


def test_residual_of_a_known_tail():
    # 300 ps decaying with 2 us: after 384 cycles the last 16 hold 0.57 ps on average
    errors = tail(20e-12, 300e-12, 2e-6)
    expected = np.mean(300e-12 * np.exp(-np.arange(384, 400) * PERIOD / 2e-6))
    assert residual(errors, PERIOD, 2e-6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.573e-12, abs=0.005e-12)


def test_residual_sign_and_size():
    rising = tail(-40e-12, -300e-12, 2e-6, cycles=200)
    falling = tail(-40e-12, 300e-12, 2e-6, cycles=200)
    assert residual(rising, PERIOD, 2e-6) < -4e-12
    assert residual(falling, PERIOD, 2e-6) == pytest.approx(-residual(rising, PERIOD, 2e-6))
    assert residual(tail(5e-12, 0.0, 2e-6), PERIOD, 2e-6) == 0


def test_residual_of_twice_the_tail():
    one = residual(tail(0.0, 300e-12, 1e-6, 200), PERIOD, 1e-6)
    assert residual(tail(0.0, 600e-12, 1e-6, 200), PERIOD, 1e-6) == pytest.approx(2 * one)


@pytest.mark.parametrize("errors, tau", [(np.zeros(40), 2e-6), (np.full(200, np.nan), 1e-6), (np.zeros(200), 0.0),
                                         (np.zeros(200), float("nan"))])
def test_residual_garbled(errors, tau):
    with pytest.raises(LockError):
        residual(errors, PERIOD, tau)
