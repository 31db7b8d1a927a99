import math

import pytest

from hasvel import calibration

T_REF = 20e-9
PS = 1e-12


def times(count):
    return [(index + 1) * T_REF for index in range(count)]


def cold_trace(count, settle, spike, lock):
    """Phase error outside +-50 ps until settle, one spike of 80 ps at spike, locked from lock on."""
    error = [300 * PS if index < settle else 20 * PS for index in range(count)]
    if spike is not None:
        error[spike] = -80 * PS
    locked = [index >= lock for index in range(count)]
    return error, [False] * count, locked


# COLD LOCK

def test_cold_lock_from_the_last_exit_when_lock_comes_first():
    error, slips, locked = cold_trace(100, settle=40, spike=60, lock=50)
    assert calibration.cold_lock_time(times(100), error, slips, locked) == pytest.approx(62 * T_REF)


def test_cold_lock_from_the_lock_status_when_it_comes_last():
    error, slips, locked = cold_trace(100, settle=40, spike=60, lock=80)
    assert calibration.cold_lock_time(times(100), error, slips, locked) == pytest.approx(81 * T_REF)


def test_cold_lock_takes_the_last_rise_of_lock():
    error, slips, locked = cold_trace(100, settle=10, spike=None, lock=30)
    locked[70] = False
    assert calibration.cold_lock_time(times(100), error, slips, locked) == pytest.approx(72 * T_REF)


def test_cold_lock_sees_a_negative_exit():
    error, slips, locked = cold_trace(100, settle=10, spike=None, lock=20)
    error[90] = -51 * PS
    assert calibration.cold_lock_time(times(100), error, slips, locked) == pytest.approx(92 * T_REF)


def test_cold_lock_counts_a_slip_as_outside():
    error, slips, locked = cold_trace(100, settle=10, spike=None, lock=20)
    slips[85] = True
    assert calibration.cold_lock_time(times(100), error, slips, locked) == pytest.approx(87 * T_REF)


def test_cold_lock_without_lock_or_settling_is_infinite():
    error, slips, locked = cold_trace(100, settle=10, spike=None, lock=20)
    locked[-1] = False
    assert calibration.cold_lock_time(times(100), error, slips, locked) == math.inf
    error, slips, locked = cold_trace(100, settle=100, spike=None, lock=20)
    assert calibration.cold_lock_time(times(100), error, slips, locked) == math.inf


@pytest.mark.parametrize("damage", ["empty", "nan", "short", "text", "order", "flag"])
def test_cold_lock_rejects_bad_traces(damage):
    stamps = times(50)
    error, slips, locked = cold_trace(50, settle=10, spike=None, lock=20)
    if damage == "empty":
        stamps, error, slips, locked = [], [], [], []
    elif damage == "nan":
        error[5] = math.nan
    elif damage == "short":
        error = error[:-1]
    elif damage == "text":
        error[3] = "12e-12"
    elif damage == "order":
        stamps[10], stamps[11] = stamps[11], stamps[10]
    elif damage == "flag":
        locked[4] = 2
    with pytest.raises(ValueError):
        calibration.cold_lock_time(stamps, error, slips, locked)


# RAMP ERROR

@pytest.mark.parametrize("error", [[10 * PS, -40 * PS, 30 * PS], [30 * PS, 10 * PS, -40 * PS], [-40 * PS, 30 * PS]])
def test_ramp_error_is_the_largest_magnitude_in_any_order(error):
    assert calibration.ramp_error(error, [False] * len(error), 1 / 750e6) == pytest.approx(40 * PS)


def test_ramp_error_counts_a_slip_as_a_full_period():
    period = 1 / (15 * 50e6)
    error = [10 * PS, -20 * PS, 5 * PS]
    assert calibration.ramp_error(error, [False, False, True], period) == pytest.approx(period)
    assert calibration.ramp_error(error, [True, False, False], 1 / 600e6) == pytest.approx(1 / 600e6)


@pytest.mark.parametrize("damage", ["empty", "nan", "period", "length"])
def test_ramp_error_rejects_bad_input(damage):
    error, slips, period = [10 * PS, 20 * PS], [False, False], 1 / 700e6
    if damage == "empty":
        error, slips = [], []
    elif damage == "nan":
        error[1] = math.nan
    elif damage == "period":
        period = 0.0
    elif damage == "length":
        slips = [False]
    with pytest.raises(ValueError):
        calibration.ramp_error(error, slips, period)


# LOSS OF LOCK

def test_loss_of_lock_counts_assertions_and_slips_together():
    lost = [0, 1, 0, 0, 1, 1, 0]
    slips = [0, 0, 1, 0, 0, 0, 1]
    assert calibration.loss_of_lock_count(lost, slips) == 4
    assert calibration.loss_of_lock_count([0] * 7, [0] * 7) == 0


@pytest.mark.parametrize("lost, slips", [([], []), ([0, 2], [0, 0]), ([0, 1], [0])])
def test_loss_of_lock_rejects_bad_input(lost, slips):
    with pytest.raises(ValueError):
        calibration.loss_of_lock_count(lost, slips)


# TRIM REACH

def test_trim_reach_towards_a_faster_ring():
    # 700 MHz wanted from 650 MHz at mid code, and 32% more at the top code
    value = calibration.trim_reach(700e6, 650e6, 650e6 * 0.70, 650e6 * 1.32, 0.005)
    assert value == pytest.approx(0.32 / (700 / 650 - 1))


def test_trim_reach_towards_a_slower_ring_uses_the_other_end():
    value = calibration.trim_reach(600e6, 650e6, 650e6 * 0.70, 650e6 * 1.32, 0.005)
    assert value == pytest.approx(-0.30 / (600 / 650 - 1))


def test_trim_reach_below_one_step_is_taken_as_one_step():
    assert calibration.trim_reach(650e6, 650e6, 600e6, 700e6, 0.005) == pytest.approx((700 / 650 - 1) / 0.005)


def test_trim_reach_short_of_the_drift():
    # 40% needed, 32% there
    assert calibration.trim_reach(910e6, 650e6, 400e6, 650e6 * 1.32, 0.005) == pytest.approx(0.8)


@pytest.mark.parametrize("arguments", [(700e6, 650e6, 700e6, 600e6, 0.005), (700e6, -650e6, 400e6, 800e6, 0.005),
                                       (700e6, 650e6, math.nan, 800e6, 0.005), (700e6, 650e6, 400e6, 800e6, 0.0)])
def test_trim_reach_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        calibration.trim_reach(*arguments)


# HELPER PULSES

def test_helper_pulses_counts_every_segment_of_either_sign():
    up = (1.6e-9, 1.7e-9, 30e-6)
    down = (0.0, 0.1e-9, -28e-6)
    assert calibration.helper_pulse_count([[], [up], [], [down, up], []]) == 3
    assert calibration.helper_pulse_count([[up, down], [], [up]]) == 3
    assert calibration.helper_pulse_count([[]] * 50) == 0


@pytest.mark.parametrize("cycles", [[], [[(1e-9, 2e-9)]], [[(2e-9, 1e-9, 30e-6)]], [[(1e-9, 1e-9, 30e-6)]],
                                    [[(1e-9, math.nan, 30e-6)]], [[(1e-9, 2e-9, 0.0)]], [[(1e-9, "2e-9", 30e-6)]],
                                    ["text"], [None]])
def test_helper_pulses_rejects_bad_input(cycles):
    with pytest.raises(ValueError):
        calibration.helper_pulse_count(cycles)
