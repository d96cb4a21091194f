import os

import numpy as np
import pytest

from cierzo import cosim, measure

VDD = 1.8
RELEASE = 20e-6
DUMP = (170e-6, 340e-6)
DONE = 1.4e-3
STOP = 1.6e-3


def waveforms(period_reference=10e-6, period_final=10.4e-6, final_code=-12):
    time = np.arange(0.0, STOP, 0.1e-6)
    steer = np.where((time >= DUMP[0]) & (time < DUMP[1]), 0.0, VDD)
    code = np.where(time >= 500e-6, final_code, 0)
    period = np.where(time < DONE, period_reference, period_final)
    fout = np.where(np.floor(np.cumsum(0.1e-6 / period)) % 2 == 1, VDD, 0.0)
    waves = {
        "fout": fout,
        "rst_n": np.where(time >= RELEASE, VDD, 0.0),
        "done": np.where(time >= DONE, 1.0, 0.0),
        "err": np.zeros_like(time),
        "steer": steer,
        "trim5": np.where(code < 0, VDD, 0.0),
        "i_vc": np.where(time >= 500e-6, -0.02e-9, 0.6e-9),
    }
    for bit in range(5):
        waves[f"trim{bit}"] = np.where((np.abs(code) >> bit) & 1, VDD, 0.0)
    return time, waves


def write_run(folder, time, waves, cost=True):
    columns = []
    for name in cosim.SIGNALS:
        columns += [time, waves[name]]
    np.savetxt(folder / "cosim.dat", np.column_stack(columns))
    if cost:
        (folder / "cost.txt").write_text("Transient analysis time = 12.5\nAccepted timepoints = 4000\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.makedirs(os.path.join("build", "cosim"))
    return tmp_path


def test_figures_of_a_known_calibration(run_folder):
    write_run(run_folder, *waveforms())
    result = cosim.figures(str(run_folder), VDD)
    assert result["final_code"] == -12
    assert result["err"] == 0
    assert result["t_cal_ms"] == pytest.approx((DONE - RELEASE) * 1e3, abs=1e-3)
    assert result["offset_before_na"] == pytest.approx(0.6, abs=1e-3)
    assert result["residual_na"] == pytest.approx(-0.02, abs=1e-3)
    assert result["period_reference_us"] == pytest.approx(10.0, rel=0.01)
    assert result["period_final_us"] == pytest.approx(10.4, rel=0.01)
    assert result["cpu_s"] == 12.5
    trace = np.loadtxt(os.path.join("build", "cosim", "cosim_trace.dat"))
    assert trace[-1, 1] == -12


def test_positive_code_keeps_its_sign(run_folder):
    write_run(run_folder, *waveforms(final_code=7))
    assert cosim.figures(str(run_folder), VDD)["final_code"] == 7


def test_missing_done_fails(run_folder):
    time, waves = waveforms()
    waves["done"] = np.zeros_like(time)
    write_run(run_folder, time, waves)
    with pytest.raises(measure.MeasurementError):
        cosim.figures(str(run_folder), VDD)


def test_garbled_or_missing_records_fail(run_folder):
    (run_folder / "cosim.dat").write_text("0 1 2\nnot a number\n")
    with pytest.raises(measure.MeasurementError):
        cosim.figures(str(run_folder), VDD)
    write_run(run_folder, *waveforms(), cost=False)
    with pytest.raises(measure.MeasurementError):
        cosim.figures(str(run_folder), VDD)
