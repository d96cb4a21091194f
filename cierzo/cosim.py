"""Figures of one calibration of the RTL against the whole circuit through d_cosim."""

import os
import sys

import numpy as np

from cierzo import measure
from cierzo.post import run_cost

SIGNALS = ["fout", "rst_n", "done", "err", "steer", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "i_vc"]
TRACE = os.path.join("build", "cosim", "cosim_trace.dat")
HOLD_AVERAGE = 50e-6


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"can't read {path}: {error}") from error
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 100:
        raise measure.MeasurementError(f"{path}: expected {2 * len(SIGNALS)} columns and a full record")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def first_rise(time, value, level):
    above = np.nonzero(value > level)[0]
    if above.size == 0:
        return None
    return time[above[0]]


def signed_codes(waves, vdd):
    bits = [waves[f"trim{bit}"] > vdd / 2 for bit in range(5)]
    magnitude = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    return np.where(waves["trim5"] > vdd / 2, -magnitude, magnitude)


def mean_between(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no points between {start:g} and {stop:g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def mean_period(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise measure.MeasurementError(f"fewer than two periods between {start:g} and {stop:g} s")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def write_trace(time, codes, steer, release):
    keep = np.ones(time.size, dtype=bool)
    keep[1:] = (np.diff(codes) != 0) | (np.diff(steer) != 0)
    keep &= time >= release
    rows = np.column_stack([time[keep] - release, codes[keep], steer[keep]])
    rows = np.vstack([[0.0, codes[time >= release][0], steer[time >= release][0]], rows, [time[-1] - release, codes[-1], steer[-1]]])
    os.makedirs(os.path.dirname(TRACE), exist_ok=True)
    np.savetxt(TRACE, rows, fmt=["%.9e", "%d", "%d"], header="time_after_release_s signed_code steer")


def figures(folder, vdd):
    time, waves = load(os.path.join(folder, "cosim.dat"))
    codes = signed_codes(waves, vdd)
    steer = (waves["steer"] > vdd / 2).astype(int)
    release = first_rise(time, waves["rst_n"], vdd / 2)
    done = first_rise(time, waves["done"], 0.5)
    failed = first_rise(time, waves["err"], 0.5)
    if release is None:
        raise measure.MeasurementError("rst_n was never released")
    write_trace(time, codes, steer, release)

    result = {"err": 0 if failed is None else 1}
    if done is None:
        raise measure.MeasurementError(f"done never rose (err {result['err']})")
    result["final_code"] = int(codes[-1])
    result["t_cal_ms"] = (done - release) * 1e3

    # the held-vc fixture sees the same trim lines: code 0 just before the search, the final code at the end
    changes = np.nonzero(np.diff(codes) != 0)[0]
    if changes.size == 0:
        raise measure.MeasurementError("the trim code never changed")
    search = time[changes[0] + 1]
    if time[-1] - done < HOLD_AVERAGE:
        raise measure.MeasurementError("the run ends too soon after done")
    current = waves["i_vc"] * 1e9
    result["offset_before_na"] = mean_between(time, current, search - HOLD_AVERAGE, search - 1e-6)
    result["residual_na"] = mean_between(time, current, time[-1] - HOLD_AVERAGE, time[-1])

    edges = measure.edges(time, waves["fout"], 0.3 * vdd, 0.7 * vdd)
    # steer rises once at the start too, as the bridge leaves its undefined state
    dump = np.nonzero(np.diff(steer) < 0)[0]
    back = np.nonzero(np.diff(steer) > 0)[0]
    if dump.size:
        back = back[back > dump[0]]
    if dump.size and back.size:
        result["period_reference_us"] = mean_period(edges, time[dump[0] + 1], time[back[0] + 1]) * 1e6
    result["period_final_us"] = mean_period(edges, done, time[-1]) * 1e6

    seconds, points = run_cost(os.path.join(folder, "cost.txt"))
    result["cpu_s"] = seconds
    result["points"] = points
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(folder, vdd)
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if result["err"] else 0


if __name__ == "__main__":
    sys.exit(main())
