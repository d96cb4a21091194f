import math

import numpy as np
import pytest

from cierzo import model, model_bench


def ideal_parameters(offset, lsb=model.NOMINAL_LSB):
    return model.Parameters(
        temperature=27.0, i_osc=20e-9, io=1e-9, io_split=1e-9, k=0.125, amp_scale=1.0,
        slope=1.4 * model.thermal_voltage(27.0), slope_ratio=1.0, charge=190e-15, t_fixed=0.5e-6,
        swing=0.2, c_vc=3e-15, c_diff=0.0, offset=offset, offset_dump=0.0,
        dac_levels=model.CODES * lsb, noise_frequency=np.array([1.0, 10.0]),
        noise_density=np.zeros(2))


def exact_counts(parameters):
    """Counts without quantization: the window's length in half-clock samples."""
    def measure(steer, code):
        current, charge = parameters.state(steer, code)
        return model.WINDOW_PERIODS * model.period(current, charge, parameters.t_fixed) / model.SAMPLE_S
    return measure


# oscillator and counter

def test_frequency_equation():
    assert model.frequency(20e-9, 200e-15, 0.0) == pytest.approx(100e3)
    assert model.period(20e-9, 200e-15, 1e-6) == pytest.approx(11e-6)
    assert model.period(40e-9, 200e-15, 1e-6) == pytest.approx(6e-6)


def test_count_known_window():
    # 160 us at 50 ns a sample, first sample 10 ns after the start
    assert model.count(1e-6, 161e-6, 1e-6 + 10e-9 - 50e-9) == 3200
    assert model.count(0.0, 100e-9, 0.0) == 2
    assert model.count(0.0, 99e-9, 0.0) == 1


def test_count_doubles_with_period():
    rng = np.random.default_rng(1)
    for _ in range(20):
        phase = rng.uniform(0.0, model.SAMPLE_S)
        short = model.count(3e-6, 3e-6 + 16 * 10e-6, phase)
        long = model.count(3e-6, 3e-6 + 16 * 20e-6, phase)
        assert abs(long - 2 * short) <= 1


# search

def test_positive_offset_gives_negative_code():
    assert model.search(exact_counts(ideal_parameters(0.73e-9))) == -15


def test_negative_offset_gives_positive_code():
    assert model.search(exact_counts(ideal_parameters(-0.73e-9))) == 15


def test_offset_beyond_range_saturates():
    assert model.search(exact_counts(ideal_parameters(2.5e-9))) == -31
    assert model.search(exact_counts(ideal_parameters(-2.5e-9))) == 31


def test_zero_offset_gives_code_zero():
    assert model.search(exact_counts(ideal_parameters(0.0))) == 0


@pytest.mark.parametrize("excess, kept", [(4, True), (5, False)])
def test_half_lsb_boundary_follows_rule(excess, kept):
    # N_ref = 3200, so N_ref / 800 = 4 counts; code -16 lands exactly excess counts above
    reference = 3200

    def measure(steer, code):
        if steer == 0:
            return reference
        if code == 0:
            return reference - 100
        if code == -16:
            return reference + excess
        return reference + 1000
    assert model.search(measure) == (-16 if kept else 0)


def test_calibration_meets_half_lsb_with_counter():
    parameters = ideal_parameters(0.73e-9)
    result = model.calibrate(parameters, np.random.default_rng(3))
    assert result.code == -15
    assert result.offset_cal == pytest.approx(0.02e-9, abs=1e-15)
    assert len(result.windows) == 7
    assert 1.0e-3 < result.time < 2.0e-3


def test_calibration_time_follows_periods():
    # 150 us, then seven windows of 17 periods each
    parameters = ideal_parameters(0.0)
    result = model.calibrate(parameters, np.random.default_rng(4))
    rest = model.period(20e-9, 190e-15, 0.5e-6)
    expected = model.WAIT_CLOCKS / model.CLOCK_HZ + 7 * 17 * rest
    assert result.time == pytest.approx(expected, rel=0.02)


# cells

def test_amplifier_gain_with_matched_cells():
    slope = 1.4 * model.thermal_voltage(27.0)
    for iin1 in (-6e-9, 1e-9, 8e-9):
        output = model.amplifier_output(iin1, 0.77e-9, 0.02e-9, 1e-9, slope)
        assert output == pytest.approx((0.77e-9 - 0.02e-9) / 1e-9 * iin1, rel=1e-9)


def test_amplifier_input_voltage():
    slope = 1.4 * model.thermal_voltage(27.0)
    voltage = model.input_voltage(6e-9, 1e-9, slope)
    assert voltage == pytest.approx(slope * math.asinh(3.0))
    assert model.sinh_cell(voltage, 1e-9, slope) == pytest.approx(6e-9)


def test_splitter_equations():
    for iin2 in (-8e-9, 0.0, 6e-9):
        ia, ib = model.splitter(iin2, 0.125, 1e-9)
        assert ia - ib == pytest.approx(0.125 * iin2, abs=1e-20)
        assert ia * ib == pytest.approx((0.125e-9) ** 2)
        assert ia > 0 and ib > 0


def test_model_gain_of_ideal_blocks():
    assert model.model_gain_per_na(ideal_parameters(0.0)) == pytest.approx(0.125, rel=1e-6)


def test_dac_sign_convention():
    parameters = ideal_parameters(0.0)
    assert parameters.vc_current(1) == pytest.approx(0.05e-9)
    assert parameters.vc_current(-1) == pytest.approx(-0.05e-9)


# window noise

def test_window_error_covariance_is_symmetric_and_positive():
    frequency = np.geomspace(0.01, 1e7, 200)
    density = 1e-30 * (1.0 + 100.0 / frequency)
    covariance = model.window_error_covariance(frequency, density, 160e-6, [170e-6, 340e-6, 1020e-6])
    assert np.allclose(covariance, covariance.T)
    assert np.all(np.linalg.eigvalsh(covariance) > 0)
    assert covariance[2, 2] > covariance[0, 0]


# bench output parsing

def test_missing_output_raises(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.load(tmp_path, "dac.dat", 1, model.CODES.size)


def test_garbled_output_raises(tmp_path):
    (tmp_path / "split.dat").write_text("1 2 3 4\n5 nan 7 8\n9 10 11 12\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.load(tmp_path, "split.dat", 2, 3)
    (tmp_path / "split.dat").write_text("1 2 3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.load(tmp_path, "split.dat", 2, 3)


def test_missing_value_raises():
    values = model_bench.scalars("i_osc = 2e-08\nio_amp = nan\nrow = text\n")
    assert values["i_osc"] == 2e-08
    with pytest.raises(model_bench.BenchError):
        model_bench.scalar(values, "io_amp")
    with pytest.raises(model_bench.BenchError):
        model_bench.scalar(values, "io_split")


def test_simulator_error_raises(tmp_path):
    (tmp_path / "model.sp").write_text("broken\nx1 a b nonexistent_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_ngspice(tmp_path)
