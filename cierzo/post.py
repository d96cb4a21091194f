"""Figures of the whole-circuit benches, from the waveforms that each deck writes."""

import math
import os
import sys

import numpy as np

from cierzo import measure, window_noise

EXPECTED_SHIFT_PCT = 22.5
POINTS = {"pp": (1, 1), "pm": (1, -1), "mp": (-1, 1), "mm": (-1, -1)}
WINDOW_PERIODS = 16
SHIFT_PERIODS = 8
CARRIER_HZ = 1e3
RAMP_END = 10e-6
SLOW_RAMP_END = 1e-3
NOMINAL_PERIOD = 10e-6
FULL_PERIOD_FACTOR = 1.5
# the sign decision and five magnitude bits each take a window after one
# settling period, so the last trial starts six window spacings after the reference
LAST_TRIAL = 6


# the first periods after an operating point or a ramp belong to the start, not to a figure
CHECK_START = 20e-6


def fout_and_pulses(folder, name, vdd):
    """fout edges and the rising edges of the reset pulse, from a record of both."""
    path = os.path.join(folder, name)
    time, fout = measure.load_wrdata(path, 1)
    pulse_time, pulse = measure.load_wrdata(path, 2)
    edges = measure.edges(time, fout, 0.3 * vdd, 0.7 * vdd)
    pulses = measure.edges(pulse_time, pulse, 0.3 * vdd, 0.7 * vdd, which="rising")
    return edges, pulses


def check_edges(edges, pulses, start, record):
    """Fail unless fout makes exactly one edge for each reset pulse after start.

    The span runs from the first to the last pulse after start, and each pulse
    owns the fout edges up to the next one.
    """
    inside = pulses[pulses >= start]
    if inside.size < 2:
        raise measure.MeasurementError(
            f"{record}: {inside.size} reset pulses after {start * 1e6:.1f} us, so fout edges can't be checked")
    count = int(np.count_nonzero((edges >= inside[0]) & (edges < inside[-1])))
    if count != inside.size - 1:
        raise measure.MeasurementError(
            f"{record}: fout made {count} edges for {inside.size - 1} reset pulses between "
            f"{inside[0] * 1e6:.2f} and {inside[-1] * 1e6:.2f} us")


def fout_edges(folder, name, vdd, start=CHECK_START):
    """fout edges, once fout has been checked against the reset pulses after start."""
    edges, pulses = fout_and_pulses(folder, name, vdd)
    check_edges(edges, pulses, start, name)
    return edges


def shift_error_pct(shifts):
    """Worst |shift / expected - 1| over the four points, in percent."""
    errors = {}
    for point, (sign1, sign2) in POINTS.items():
        expected = sign1 * sign2 * EXPECTED_SHIFT_PCT
        errors[point] = abs(shifts[point] / expected - 1.0) * 100.0
    return max(errors.values()), errors


def run_cost(path):
    """CPU seconds and accepted time points summed over the transients that ngspice's rusage wrote."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasurementError(f"can't read {path}: {error}") from error
    totals = {"Transient analysis time": 0.0, "Accepted timepoints": 0.0}
    counts = dict.fromkeys(totals, 0)
    for line in lines:
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in totals:
            raise measure.MeasurementError(f"{path}: unexpected line {line!r}")
        try:
            totals[name] += float(value)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: unreadable line {line!r}") from error
        counts[name] += 1
    if not counts["Transient analysis time"] or counts["Transient analysis time"] != counts["Accepted timepoints"]:
        raise measure.MeasurementError(f"{path}: no complete cost record")
    return totals["Transient analysis time"], totals["Accepted timepoints"]


def func(folder, vdd):
    records = {"00": fout_edges(folder, "fout_00.dat", vdd)}
    records.update({point: fout_edges(folder, f"fout_{point}.dat", vdd) for point in POINTS})
    rest = measure.mean_period(records["00"], SHIFT_PERIODS)
    shifts = {}
    for point in POINTS:
        period = measure.mean_period(records[point], SHIFT_PERIODS)
        shifts[point] = (rest / period - 1.0) * 100.0
    worst, _ = shift_error_pct(shifts)
    figures = {f"shift_{point}_pct": value for point, value in shifts.items()}
    figures["period_us"] = rest * 1e6
    figures["shift_err_pct"] = worst
    seconds, points = run_cost(os.path.join(folder, "cost.txt"))
    periods = sum(measure.periods(edges)[0].size for edges in records.values())
    figures["cpu_per_period_s"] = seconds / periods
    figures["points_per_period"] = points / periods
    return figures


def thd(folder, vdd):
    edges = fout_edges(folder, "fout_thd.dat", vdd, start=1.0 / CARRIER_HZ)
    return {"thd_db": measure.thd_db(edges, CARRIER_HZ)}


def thd_core(folder, vdd):
    time, current = measure.load_wrdata(os.path.join(folder, "ivc_thd.dat"))
    return {"thd_db": measure.thd_waveform_db(time, current, CARRIER_HZ)}


def window(edges, start, count=WINDOW_PERIODS):
    """Length of count periods beginning at the first edge after start."""
    later = edges[edges >= start]
    if later.size < count + 1:
        raise measure.MeasurementError(f"fewer than {count} periods after {start:g} s")
    return later[count] - later[0]


def full_periods(edges, settled_period, count=3):
    """Start and end of the first run of count full periods, each within a factor of the settled one."""
    periods = np.diff(edges)
    full = (periods >= settled_period / FULL_PERIOD_FACTOR) & (periods <= settled_period * FULL_PERIOD_FACTOR)
    for start in range(full.size - count + 1):
        if full[start:start + count].all():
            return edges[start], edges[start + count]
    raise measure.MeasurementError(f"no {count} full periods in a row")


def full_periods_end(edges, settled_period, count=3):
    return full_periods(edges, settled_period, count)[1]


def startup(folder, vdd):
    """Start-up after the 10 us ramp; fout is checked against the pulses from the first full period on."""
    edges, pulses = fout_and_pulses(folder, "fout_ramp.dat", vdd)
    settled = fout_edges(folder, "fout_settled.dat", vdd)
    settled_period = measure.mean_period(settled, SHIFT_PERIODS)
    after = edges[edges > RAMP_END]
    if after.size < 4:
        raise measure.MeasurementError("fewer than three full periods after the supply ramp")
    early = window(edges, RAMP_END + 150e-6)
    reference = window(settled, settled[2])
    short = np.diff(edges) < settled_period / FULL_PERIOD_FACTOR
    first, last = full_periods(after, settled_period)
    check_edges(edges, pulses, first, "fout_ramp.dat")
    return {
        "t_run_us": (last - RAMP_END) * 1e6,
        "short_cycles": float(np.count_nonzero(short)),
        "window_err_pct": (early / reference - 1.0) * 100.0,
    }


def startup_slow(folder, vdd):
    """Start-up after a slow supply ramp, against the same record's own last periods."""
    edges, pulses = fout_and_pulses(folder, "fout_ramp.dat", vdd)
    after = edges[edges > SLOW_RAMP_END]
    if after.size < SHIFT_PERIODS + 1:
        raise measure.MeasurementError("too few periods after the supply ramp")
    settled_period = measure.mean_period(after, SHIFT_PERIODS)
    first, last = full_periods(after, settled_period)
    check_edges(edges, pulses, first, "fout_ramp.dat")
    return {"t_run_us": (last - SLOW_RAMP_END) * 1e6}


def noise(folder, vdd):
    """Spread of the difference of two counting windows from the charging current's spectrum."""
    path = os.path.join(folder, "i_osc_noise.dat")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path}: no spectrum")
    window_s = WINDOW_PERIODS * NOMINAL_PERIOD
    figures = {}
    for name, trials in (("window_diff", 1), ("window_diff_last", LAST_TRIAL)):
        spacing_s = trials * (WINDOW_PERIODS + 1) * NOMINAL_PERIOD
        try:
            variance = window_noise.difference_variance(data[:, 0], data[:, 1] ** 2, window_s, spacing_s)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: {error}") from error
        sigma_na = math.sqrt(variance) * 1e9
        figures[f"{name}_sigma_na"] = sigma_na
        figures[f"{name}_3sigma_na"] = 3.0 * sigma_na
    return figures


BENCHES = {
    "func": func,
    "thd": thd,
    "thd_core": thd_core,
    "startup": startup,
    "startup_slow": startup_slow,
    "noise": noise,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m cierzo.post {{{','.join(BENCHES)}}}\n")
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.stderr.write("SIGNOFF_DIR and SIGNOFF_VDD must be set\n")
        return 2
    try:
        figures = BENCHES[argv[0]](folder, float(vdd))
    except measure.MeasurementError as error:
        sys.stderr.write(f"{argv[0]}: {error}\n")
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.stderr.write(f"{argv[0]}: {name} is not finite\n")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
