import math
import os
import random
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

HALF_CLOCK_PS = 50_000
CLOCK_PS = 2 * HALF_CLOCK_PS
WAIT_CLOCKS = 1500
WINDOW_PERIODS = 16
HALF_LSB_DIVISOR = 800
BITS = (16, 8, 4, 2, 1)
SEED = 20261224

NORMAL, STOP_AT_RESET, STOP_IN_SEARCH, RESET_IN_SEARCH = range(4)


class BenchError(Exception):
    pass


class ShortRun(Exception):
    pass


def trim_of(code):
    return (32 if code < 0 else 0) | abs(code)


def code_of(trim):
    return -(trim & 31) if trim & 32 else trim & 31


def search(measure):
    """Run the calibration rule; measure(steer, code) returns the next window's count."""
    reference = measure(0, 0)
    negative = measure(1, 0) <= reference
    magnitude = 0
    for bit in BITS:
        trial = magnitude | bit
        count = measure(1, -trial if negative else trial)
        excess = count - reference if negative else reference - count
        if HALF_LSB_DIVISOR * excess <= reference:
            magnitude = trial
    return -magnitude if negative else magnitude


def half_clock_count(start_ps, end_ps):
    return end_ps // HALF_CLOCK_PS - start_ps // HALF_CLOCK_PS


def period(parameters, steer, code, offset):
    if steer:
        current = parameters.i_osc + offset + parameters.dac_levels[code + 31]
    else:
        current = parameters.i_osc + dump_offset(parameters)
    if current <= 0:
        raise ValueError("the oscillator stops at this offset")
    charge = parameters.charge + steer * charge_difference(parameters)
    return charge / current + parameters.t_fixed


def charge_difference(parameters):
    swing = getattr(parameters, "swing", None)
    if swing is None:
        swing = parameters.charge / parameters.c_vc
    return parameters.c_diff * swing


def dump_offset(parameters):
    return getattr(parameters, "offset_dump", 0.0)


def ideal_search(parameters, offset, window=WINDOW_PERIODS, start_ps=0):
    """The search on a steady oscillator, each window after one settling period."""
    time = [start_ps]

    def measure(steer, code):
        step = period(parameters, steer, code, offset) * 1e12
        first = time[0] + step
        last = first + window * step
        time[0] = last
        return half_clock_count(round(first), round(last))

    return search(measure)


# cases

@dataclass
class Case:
    kind: int
    offset: float
    delay_ps: int
    event: int = 0
    hold_ps: int = 0


def boundary_offsets(parameters, code):
    """Offsets at which the trial at code sits exactly on the half-LSB threshold."""
    reference = period(parameters, 0, 0, 0.0)
    charge = parameters.charge + charge_difference(parameters)
    level = float(parameters.dac_levels[code + 31])
    slow = charge / (reference * (1 + 1 / HALF_LSB_DIVISOR) - parameters.t_fixed) - parameters.i_osc
    fast = charge / (reference * (1 - 1 / HALF_LSB_DIVISOR) - parameters.t_fixed) - parameters.i_osc
    return float((slow if code < 0 else fast) - level)


def make_cases(parameters):
    draw = random.Random(SEED)
    offsets = [step * 0.025e-9 for step in range(-64, 65)]
    offsets += [sign * value for sign in (1, -1) for value in (1.56e-9, 1.58e-9)]
    codes = draw.sample([code for code in range(-31, 32) if code], 24)
    for code in codes:
        edge = boundary_offsets(parameters, code)
        offsets += [edge, edge - 0.003e-9, edge + 0.003e-9]
    offsets += [draw.uniform(-1.6e-9, 1.6e-9) for _ in range(30)]

    def delay():
        return draw.randrange(20_000_000, 60_000_000)

    cases = [Case(NORMAL, offset, delay()) for offset in offsets]
    cases += [Case(STOP_AT_RESET, offset, delay()) for offset in (0.4e-9, -1.2e-9)]
    for edges in (5, 22, 40, 70, 105, 128):
        cases.append(Case(STOP_IN_SEARCH, draw.uniform(-1.5e-9, 1.5e-9), delay(), edges, draw.randrange(1_000, 5_000_000)))
    for microseconds in (200, 500, 800, 1100, 1250):
        cases.append(Case(RESET_IN_SEARCH, draw.uniform(-1.5e-9, 1.5e-9), delay(),
                          microseconds * 1_000_000 + draw.randrange(100_000), draw.randrange(1_000_000, 30_000_000)))
    draw.shuffle(cases)
    return cases


def write_include(path, parameters, cases):
    lines = [
        f"localparam real OscillatorCurrent = {float(parameters.i_osc)!r};",
        f"localparam real DumpOffset = {float(dump_offset(parameters))!r};",
        f"localparam real Charge = {float(parameters.charge)!r};",
        f"localparam real ChargeDifference = {float(charge_difference(parameters))!r};",
        f"localparam real FixedTime = {float(parameters.t_fixed)!r};",
        f"localparam int Cases = {len(cases)};",
        "real level [0:62];",
        "real case_offset [0:Cases-1];",
        "int case_kind [0:Cases-1];",
        "longint case_delay [0:Cases-1];",
        "longint case_event [0:Cases-1];",
        "longint case_hold [0:Cases-1];",
        "task automatic load_cases();",
    ]
    lines += [f"  level[{index}] = {float(value)!r};" for index, value in enumerate(parameters.dac_levels)]
    for index, case in enumerate(cases):
        lines.append(f"  case_offset[{index}] = {case.offset!r}; case_kind[{index}] = {case.kind}; "
                     f"case_delay[{index}] = {case.delay_ps}; case_event[{index}] = {case.event}; case_hold[{index}] = {case.hold_ps};")
    lines.append("endtask")
    Path(path).write_text("\n".join(lines) + "\n")


# log of the self-checking bench

@dataclass
class Record:
    index: int
    kind: int
    offset: float
    releases: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    states: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def parse_log(text):
    records, failures, finish = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if not words or line.startswith("VCD info") or " $finish called at " in line:
                continue
            if words[0] == "case" and len(words) == 4:
                records.append(Record(int(words[1]), int(words[2]), float(words[3])))
            elif words[0] == "fout" and len(words) == 2:
                if records:
                    records[-1].edges.append(int(words[1]))
            elif words[0] == "state" and len(words) == 6:
                state = tuple(int(word) for word in words[1:])
                if records:
                    records[-1].states.append(state)
            elif words[0] == "release" and len(words) == 2:
                records[-1].releases.append(int(words[1]))
            elif words[0] == "fail":
                failures.append(" ".join(words[1:]))
                records[-1].failures.append(" ".join(words[2:]))
            elif words[:2] == ["finish", "checks"] and len(words) == 5 and words[3] == "failures":
                finish = (int(words[2]), int(words[4]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BenchError(f"log line {number} not understood: {line!r}") from None
    if finish is None:
        raise BenchError("the bench did not finish")
    if finish[1] != len(failures):
        raise BenchError(f"the bench counts {finish[1]} failures and lists {len(failures)}")
    return records, finish[0], failures


def state_at(states, time):
    current = None
    for state in states:
        if state[0] > time:
            break
        current = state
    if current is None:
        raise BenchError(f"no output state before {time} ps")
    return current[1:]


def judge(record):
    """Checks and misses of one calibration against the reference search on its own edges and clock."""
    release = record.releases[-1]
    states = [state for state in record.states if state[0] >= release]
    falls = [state[0] for state in states if state[1] == 0]
    if not falls:
        return 1, ["steer never went to the dump node"]
    misses = []
    wait = (falls[0] - release) / CLOCK_PS
    if not WAIT_CLOCKS <= wait <= WAIT_CLOCKS + 3:
        misses.append(f"reference window after {wait:.1f} clocks")

    # An edge within half a clock of a change is taken as part of the settling
    # period, since the first sample after the change can only follow it.
    edges = [edge for edge in record.edges if edge > falls[0] + HALF_CLOCK_PS]
    windows = []

    def measure(steer, code):
        first = len(windows) * (WINDOW_PERIODS + 1)
        last = first + WINDOW_PERIODS
        if last >= len(edges):
            raise ShortRun
        windows.append((edges[first], edges[last], steer, trim_of(code)))
        return half_clock_count(edges[first], edges[last])

    try:
        expected = trim_of(search(measure))
    except ShortRun:
        expected = None
    for first, last, steer, trim in windows:
        seen = [state_at(record.states, edge)[:2] for edge in (first, last)]
        if seen != [(steer, trim)] * 2:
            misses.append(f"window from {first} ps ran with steer and trim {seen[0]} to {seen[1]}, reference {(steer, trim)}")
            break

    finished = [state for state in states if state[3] == 1]
    if not finished:
        return 4, misses + ["no done"]
    if expected is None:
        misses.append("done before the reference's last window")
    elif finished[0][2] != expected:
        misses.append(f"trim {finished[0][2]} (code {code_of(finished[0][2])}), reference {expected} (code {code_of(expected)})")
    if states[-1] != finished[0]:
        misses.append("outputs changed after done")
    return 4, misses


def judge_log(text, cases):
    records, checks, failures = parse_log(text)
    if [record.index for record in records] != list(range(len(cases))):
        raise BenchError("the log does not hold every case once, in order")
    misses = [f"case {failure}" for failure in failures]
    for record, case in zip(records, cases):
        if record.kind != case.kind or not math.isclose(record.offset, case.offset, rel_tol=1e-5, abs_tol=1e-15):
            raise BenchError(f"case {record.index} in the log is not the case written")
        if case.kind in (NORMAL, RESET_IN_SEARCH):
            count, found = judge(record)
            checks += count
            misses += [f"case {record.index} {record.offset * 1e9:+.4f} nA: {miss}" for miss in found]
    return checks, misses


# reset test

def parse_reset_log(text):
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = int(words[2])
            except ValueError:
                raise BenchError(f"reset log line not understood: {line!r}") from None
    for name in ("samples", "calibrations", "x_after_reset"):
        if name not in figures:
            raise BenchError(f"reset log has no {name}")
    if figures["samples"] <= 0 or figures["calibrations"] < 2:
        raise BenchError("the reset test did not run through its calibrations")
    return figures["x_after_reset"]


# runs

def simulate(folder, name, sources, include=None):
    binary = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    if include:
        command += ["-I", str(folder)]
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{name} exited with {run.returncode}")
    return run.stdout


def run(parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = make_cases(parameters)
    write_include(folder / "cal_tb_cases.svh", parameters, cases)
    log = simulate(folder, "cal_tb", [RTL / "cal_tb.sv", RTL / "cal.sv"], include=True)
    checks, misses = judge_log(log, cases)
    unknown = parse_reset_log(simulate(folder, "cal_reset_tb", [RTL / "cal_reset_tb.sv", RTL / "cal.sv"]))
    return {"failures": len(misses), "checks": checks, "cases": len(cases), "x_after_reset": unknown}, misses


def main():
    from cierzo.model_bench import block_parameters

    folder = os.environ.get("SIGNOFF_DIR", ".")
    parameters = block_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    try:
        figures, misses = run(parameters, folder)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    for miss in misses:
        print("miss", miss)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
