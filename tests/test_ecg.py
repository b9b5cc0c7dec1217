"""Tests of the synthetic ECG and its record figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hesmar import ecg  # noqa: E402

RATE = 500.0
TIME = np.arange(0.0, 60.0, 1 / RATE)


def test_beats_stay_inside_the_rate_range():
    beats = ecg.beat_times(60.0, seed=1)
    bpm = 60.0 / np.diff(beats)
    assert bpm.min() >= 60.0 and bpm.max() <= 80.0
    assert 65 <= len(beats) <= 75


def test_beats_repeat_with_the_seed():
    assert np.array_equal(ecg.beat_times(60.0, seed=3), ecg.beat_times(60.0, seed=3))
    assert not np.array_equal(ecg.beat_times(60.0, seed=3), ecg.beat_times(60.0, seed=4))


def test_r_wave_is_one_millivolt():
    beats = ecg.beat_times(60.0, seed=1)
    heights, baselines = ecg.levels(TIME, ecg.ecg(TIME, beats), beats)
    assert heights == pytest.approx(1e-3, rel=0.01)
    assert baselines == pytest.approx(0.0, abs=2e-6)


def test_gain_known_answer_catches_a_factor_of_two():
    beats = ecg.beat_times(60.0, seed=1)
    vin = ecg.ecg(TIME, beats) + ecg.wander(TIME)
    assert ecg.r_wave_gain(TIME, vin, 100 * vin + 0.05, beats) == pytest.approx(100, rel=1e-3)
    assert ecg.r_wave_gain(TIME, vin, 200 * vin, beats) == pytest.approx(200, rel=1e-3)


def test_gain_of_an_inverted_input_fails():
    beats = ecg.beat_times(60.0, seed=1)
    vin = -ecg.ecg(TIME, beats)
    with pytest.raises(ecg.EcgError):
        ecg.r_wave_gain(TIME, vin, 100 * vin, beats)


def decaying(beats, step_s, settle_s):
    """Output that holds an offset after the step, falling to zero at settle_s after it."""
    vin = ecg.ecg(TIME, beats) + ecg.wander(TIME)
    offset = np.where((TIME > step_s) & (TIME < step_s + settle_s), 0.5, 0.0)
    return vin, 100 * vin + offset


def test_recovery_known_answer():
    beats = ecg.beat_times(60.0, seed=1)
    vin, vout = decaying(beats, 30.0, 4.0)
    back = ecg.recovery(TIME, vin, vout, beats, 30.0, 100.0)
    first = beats[beats > 34.0][0]
    assert back == pytest.approx(first - 30.0, abs=1e-9)


def test_recovery_orders_do_not_change_the_answer():
    beats = ecg.beat_times(60.0, seed=1)
    short_in, short_out = decaying(beats, 30.0, 2.0)
    long_in, long_out = decaying(beats, 30.0, 8.0)
    short = ecg.recovery(TIME, short_in, short_out, beats, 30.0, 100.0)
    long = ecg.recovery(TIME, long_in, long_out, beats, 30.0, 100.0)
    assert short < long
    assert ecg.recovery(TIME, long_in, long_out, beats, 30.0, 100.0) == long


def test_no_recovery_by_the_end_is_none():
    beats = ecg.beat_times(60.0, seed=1)
    vin, vout = decaying(beats, 30.0, 100.0)
    assert ecg.recovery(TIME, vin, vout, beats, 30.0, 100.0) is None


def test_recovery_without_beats_after_the_step_fails():
    beats = ecg.beat_times(60.0, seed=1)
    vin, vout = decaying(beats, 30.0, 4.0)
    with pytest.raises(ecg.EcgError):
        ecg.recovery(TIME, vin, vout, beats, 70.0, 100.0)


def test_pwl_lists_every_point():
    text = ecg.pwl("Vtest", "a", "b", [0.0, 1e-3, 2e-3, 3e-3, 4e-3], [0.0, 1.0, 2.0, 3.0, 4.0])
    lines = text.splitlines()
    assert lines[0] == "Vtest a b pwl("
    values = " ".join(line[2:] for line in lines[1:-1]).split()
    assert len(values) == 10 and float(values[-1]) == 4.0
    assert lines[-1] == "+ )"
