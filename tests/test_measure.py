import math

import numpy as np
import pytest

from cierzo import measure
from tests import trains

CASES = "tests/cases"


def test_ideal_train_is_clean():
    assert measure.thd_db(trains.edge_times(), 1e3) < -60


def test_fixed_time_of_one_microsecond():
    assert measure.thd_db(trains.edge_times(fixed=1e-6), 1e3) == pytest.approx(-39.8, abs=0.5)


def test_second_harmonic_of_three_percent():
    assert measure.thd_db(trains.edge_times(second=0.03), 1e3) == pytest.approx(-30.5, abs=0.5)


def test_known_period_from_waveform():
    period = 10e-6
    edges = np.arange(0, 40) * period + 3.3e-6
    time, value = trains.toggle_waveform(edges)
    found = measure.edges(time, value, 0.6, 1.2)
    assert measure.mean_period(found, 8) == pytest.approx(period, rel=1e-3)


def test_rising_edges_alone_give_twice_the_period():
    edges = np.arange(0, 40) * 10e-6 + 1e-6
    time, value = trains.toggle_waveform(edges)
    both = measure.mean_period(measure.edges(time, value, 0.6, 1.2), 8)
    rising = measure.mean_period(measure.edges(time, value, 0.6, 1.2, which="rising"), 8)
    assert rising == pytest.approx(2 * both, rel=1e-3)


def test_edges_keep_their_direction():
    edges = np.arange(0, 10) * 10e-6 + 1e-6
    time, value = trains.toggle_waveform(edges)
    rising = measure.edges(time, value, 0.6, 1.2, which="rising")
    falling = measure.edges(time, value, 0.6, 1.2, which="falling")
    assert rising[0] == pytest.approx(edges[0], abs=2e-9)
    assert falling[0] == pytest.approx(edges[1], abs=2e-9)


def test_hysteresis_ignores_a_glitch():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 5e-6, 0.0, 1.8)
    value[200:203] = 1.0
    assert measure.edges(time, value, 0.6, 1.2).size == 1


def test_harmonic_sign_and_size():
    mean, amplitudes = measure.harmonics(trains.edge_times(), 1e3)
    expected = 4.5e-9 / (trains.CAPACITANCE * trains.SWING)
    assert mean == pytest.approx(20e-9 / (trains.CAPACITANCE * trains.SWING), rel=1e-3)
    assert amplitudes[0] == pytest.approx(expected, rel=1e-2)


def test_too_short_a_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.thd_db(trains.edge_times(duration=1.5e-3), 1e3)


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        ([0, 1, 2], [0, float("nan"), 1]),
        ([0, 2, 1], [0, 1, 0]),
        ([0, 1, 2, 3], [0, 1, 0]),
    ],
)
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.edges(time, value, 0.6, 1.2)


def test_flat_waveform_has_no_period():
    time = np.linspace(0, 1e-4, 100)
    with pytest.raises(measure.MeasurementError):
        measure.mean_period(measure.edges(time, np.zeros(100), 0.6, 1.2), 8)


def test_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.load_wrdata(f"{CASES}/no_such_file.dat")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.load_wrdata(f"{CASES}/garbled_wrdata.dat")


def carrier(third=0.0, duration=3e-3, step=1e-6):
    time = np.arange(0.0, duration, step)
    phase = 2 * math.pi * 1e3 * time
    value = 20e-9 + 4.5e-9 * (np.sin(phase) + third * np.sin(3 * phase + 0.4))
    return time, value


def test_pure_sine_is_clean():
    assert measure.thd_waveform_db(*carrier(), 1e3) < -60


def test_third_harmonic_of_three_percent():
    assert measure.thd_waveform_db(*carrier(third=0.03), 1e3) == pytest.approx(-30.5, abs=0.2)


def test_doubled_harmonic_is_caught():
    single = measure.thd_waveform_db(*carrier(third=0.03), 1e3)
    double = measure.thd_waveform_db(*carrier(third=0.06), 1e3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


def test_uneven_steps_weigh_nothing():
    time, value = carrier(third=0.03)
    dense = (time > 1.2e-3) & (time < 1.3e-3)
    kept = dense | (np.arange(time.size) % 20 == 0)
    uneven = measure.thd_waveform_db(time[kept], value[kept], 1e3)
    assert uneven == pytest.approx(-30.5, abs=0.2)


def test_short_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.thd_waveform_db(*carrier(duration=1.5e-3), 1e3)


def test_flat_waveform_fails():
    time = np.arange(0.0, 3e-3, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.thd_waveform_db(time, np.full_like(time, 20e-9), 1e3)


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        ([0, 1e-3, 2e-3, 3e-3], [0, float("nan"), 1, 0]),
        ([0, 2e-3, 1e-3, 3e-3], [0, 1, 0, 1]),
        ([0, 1e-3, 2e-3, 3e-3], [0, 1, 0]),
    ],
)
def test_garbled_waveform_has_no_thd(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.thd_waveform_db(time, value, 1e3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.load_wrdata(tmp_path / "ivc_thd.dat")
