import numpy as np
import pytest

from cierzo import measure, post
from tests import trains

VDD = 1.8


def pulse_waveform(time, pulses, width=50e-9):
    """Reset pulses of the given width, each ending where fout toggles."""
    value = np.zeros_like(time)
    for at in pulses:
        value[(time >= at - width) & (time < at)] = VDD
    return value


def write_record(folder, name, edges, pulses=None, step=5e-9):
    time, value = trains.toggle_waveform(edges, vdd=VDD, step=step)
    pulses = edges[1:] if pulses is None else pulses
    np.savetxt(folder / name, np.column_stack([time, value, time, pulse_waveform(time, pulses)]))


def write_train(folder, name, mean, duration=300e-6, start=0.0):
    write_record(folder, name, trains.edge_times(duration=duration, mean=mean, amplitude=0.0) + start)


def write_func(folder, product):
    write_train(folder, "fout_00.dat", 20e-9)
    for point, (sign1, sign2) in post.POINTS.items():
        write_train(folder, f"fout_{point}.dat", 20e-9 + sign1 * sign2 * product)
    (folder / "cost.txt").write_text("Transient analysis time = 30\n\nAccepted timepoints = 5000\n" * 5)


def test_exact_product_has_no_error(tmp_path):
    write_func(tmp_path, 4.5e-9)
    figures = post.func(str(tmp_path), VDD)
    assert figures["shift_err_pct"] < 0.5
    assert figures["shift_pp_pct"] == pytest.approx(22.5, abs=0.2)
    assert figures["shift_pm_pct"] == pytest.approx(-22.5, abs=0.2)


def test_cost_per_period(tmp_path):
    write_func(tmp_path, 0.0)
    figures = post.func(str(tmp_path), VDD)
    periods = 5 * (len(trains.edge_times(duration=300e-6, mean=20e-9, amplitude=0.0)) - 1)
    assert figures["cpu_per_period_s"] == pytest.approx(150 / periods)
    assert figures["points_per_period"] == pytest.approx(25000 / periods)


@pytest.mark.parametrize("text", ["", "Transient analysis time = 3\n", "Accepted timepoints = x\nTransient analysis time = 3\n", "Total = 1\n"])
def test_incomplete_cost_record_fails(tmp_path, text):
    write_func(tmp_path, 0.0)
    (tmp_path / "cost.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        post.func(str(tmp_path), VDD)


def test_double_product_is_caught(tmp_path):
    write_func(tmp_path, 9e-9)
    assert post.func(str(tmp_path), VDD)["shift_err_pct"] == pytest.approx(100, abs=1)


def test_wrong_sign_is_caught(tmp_path):
    write_func(tmp_path, -4.5e-9)
    assert post.func(str(tmp_path), VDD)["shift_err_pct"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("first, second", [(25.0, 20.0), (20.0, 25.0)])
def test_worst_point_in_either_order(first, second):
    shifts = {"pp": first, "pm": -22.5, "mp": -22.5, "mm": second}
    worst, errors = post.shift_error_pct(shifts)
    assert worst == pytest.approx(abs(25.0 / 22.5 - 1) * 100)
    assert worst == max(errors.values())


def test_startup_counts_from_the_ramp_end(tmp_path):
    write_train(tmp_path, "fout_ramp.dat", 20e-9, duration=500e-6, start=30e-6)
    write_train(tmp_path, "fout_settled.dat", 20e-9)
    figures = post.startup(str(tmp_path), VDD)
    assert figures["t_run_us"] == pytest.approx(20 + 3 * 10, abs=0.1)
    assert abs(figures["window_err_pct"]) < 0.1


def test_startup_skips_a_burst_of_glitches(tmp_path):
    burst = np.arange(6e-6, 15e-6, 11e-9)
    ramps = trains.edge_times(duration=300e-6, mean=20e-9, amplitude=0.0) + 40e-6
    write_record(tmp_path, "fout_ramp.dat", np.concatenate([burst, ramps]), pulses=ramps[1:], step=2e-9)
    write_train(tmp_path, "fout_settled.dat", 20e-9)
    figures = post.startup(str(tmp_path), VDD)
    assert figures["t_run_us"] == pytest.approx(30 + 3 * 10, abs=0.1)
    assert figures["short_cycles"] >= 700


def test_slow_ramp_counts_from_its_own_end(tmp_path):
    write_train(tmp_path, "fout_ramp.dat", 20e-9, duration=300e-6, start=1.015e-3)
    figures = post.startup_slow(str(tmp_path), VDD)
    assert figures["t_run_us"] == pytest.approx(15 + 3 * 10, abs=0.1)


def test_slow_ramp_with_no_periods_after_it_fails(tmp_path):
    write_train(tmp_path, "fout_ramp.dat", 20e-9, duration=900e-6)
    with pytest.raises(measure.MeasurementError):
        post.startup_slow(str(tmp_path), VDD)


def test_oscillator_that_never_starts_fails(tmp_path):
    time = np.linspace(0, 300e-6, 1000)
    np.savetxt(tmp_path / "fout_ramp.dat", np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)]))
    write_train(tmp_path, "fout_settled.dat", 20e-9)
    with pytest.raises(measure.MeasurementError):
        post.startup(str(tmp_path), VDD)


def test_missing_toggle_is_caught(tmp_path):
    write_func(tmp_path, 0.0)
    edges = trains.edge_times(duration=300e-6, mean=20e-9, amplitude=0.0)
    write_record(tmp_path, "fout_pp.dat", np.delete(edges, 15), pulses=edges[1:])
    with pytest.raises(measure.MeasurementError, match="fout made"):
        post.func(str(tmp_path), VDD)


def test_extra_toggle_is_caught(tmp_path):
    write_func(tmp_path, 0.0)
    edges = trains.edge_times(duration=300e-6, mean=20e-9, amplitude=0.0)
    doubled = np.sort(np.concatenate([edges, edges[[20]] + 1e-6, edges[[20]] + 2e-6]))
    write_record(tmp_path, "fout_mm.dat", doubled, pulses=edges[1:])
    with pytest.raises(measure.MeasurementError, match="fout made"):
        post.func(str(tmp_path), VDD)


def test_record_without_pulses_fails(tmp_path):
    write_func(tmp_path, 0.0)
    edges = trains.edge_times(duration=300e-6, mean=20e-9, amplitude=0.0)
    time, value = trains.toggle_waveform(edges, vdd=VDD, step=5e-9)
    np.savetxt(tmp_path / "fout_00.dat", np.column_stack([time, value]))
    with pytest.raises(measure.MeasurementError):
        post.func(str(tmp_path), VDD)


def test_missing_waveform_fails(tmp_path):
    write_train(tmp_path, "fout_00.dat", 20e-9)
    with pytest.raises(measure.MeasurementError):
        post.func(str(tmp_path), VDD)


def test_command_line_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["func"]) == 2
    assert post.main(["nothing"]) == 2


def write_spectrum(folder, density):
    frequency = np.geomspace(0.01, 1e8, 300)
    np.savetxt(folder / "i_osc_noise.dat", np.column_stack([frequency, np.sqrt(density(frequency))]))


def test_white_noise_between_windows(tmp_path):
    shot = 2 * 1.602e-19 * 20e-9
    write_spectrum(tmp_path, lambda frequency: np.full_like(frequency, shot))
    window = post.WINDOW_PERIODS * post.NOMINAL_PERIOD
    expected = np.sqrt(shot / window) * 1e9
    figures = post.noise(str(tmp_path), VDD)
    assert figures["window_diff_sigma_na"] == pytest.approx(expected, rel=0.03)
    assert figures["window_diff_3sigma_na"] == pytest.approx(3 * expected, rel=0.03)


def test_white_noise_does_not_grow_with_spacing(tmp_path):
    shot = 2 * 1.602e-19 * 20e-9
    write_spectrum(tmp_path, lambda frequency: np.full_like(frequency, shot))
    figures = post.noise(str(tmp_path), VDD)
    assert figures["window_diff_last_sigma_na"] == pytest.approx(figures["window_diff_sigma_na"], rel=0.03)


def test_flicker_noise_grows_with_spacing(tmp_path):
    flicker = 1e-26
    write_spectrum(tmp_path, lambda frequency: flicker / frequency)
    figures = post.noise(str(tmp_path), VDD)
    assert figures["window_diff_last_sigma_na"] > 1.5 * figures["window_diff_sigma_na"]


def test_four_times_the_density_doubles_the_spread(tmp_path):
    shot = 2 * 1.602e-19 * 20e-9
    write_spectrum(tmp_path, lambda frequency: np.full_like(frequency, shot))
    single = post.noise(str(tmp_path), VDD)["window_diff_sigma_na"]
    write_spectrum(tmp_path, lambda frequency: np.full_like(frequency, 4 * shot))
    assert post.noise(str(tmp_path), VDD)["window_diff_sigma_na"] == pytest.approx(2 * single, rel=0.01)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.noise(str(tmp_path), VDD)


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "i_osc_noise.dat").write_text("frequency onoise\n1 nan\n")
    with pytest.raises(measure.MeasurementError):
        post.noise(str(tmp_path), VDD)


def test_core_thd_from_the_vc_current(tmp_path):
    time = np.arange(0.0, 3.02e-3, 2e-6)
    phase = 2 * np.pi * 1e3 * time
    current = 0.75e-9 * (np.sin(phase) + 0.03 * np.sin(3 * phase))
    np.savetxt(tmp_path / "ivc_thd.dat", np.column_stack([time, current]))
    assert post.thd_core(str(tmp_path), VDD)["thd_db"] == pytest.approx(-30.5, abs=0.2)


def test_core_thd_without_a_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.thd_core(str(tmp_path), VDD)
