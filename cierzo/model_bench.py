"""Model bench: block simulations at the run's corner and seed, the fitted parameters,
the calibration by the RTL's rule and the model's gain against the extracted core.

Every block instance here draws its own mismatch, so under a seed the amp and
splitter blocks are not the devices of the core, and the gain agreement is a
figure of the plain runs."""

import math
import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

from cierzo import model

ROOT = Path(__file__).resolve().parents[1]
OPTIONS = ".option chgtol=1e-17 abstol=1e-15 method=gear"

# Charging currents of the oscillator transient and the times at which they change.
# Each segment is read from its last period, after the one that straddles the step
# and one more, because the floor level takes a few periods to follow the current.
OSC_CURRENTS = (23e-9, 20e-9, 17e-9)
OSC_STEPS = (100e-6, 150e-6)
OSC_STOP = 200e-6
OSC_SETTLING_PERIODS = 1
OSC_MEASURED_PERIODS = 1
# the held vc level of the other blocks is the mean of this segment's ramp
RAMP_SEGMENT = 1
RAMP_SPAN = 20e-6

# bench drive of the amp block: IA - IB = k Iin2 and IA IB = (k Io)^2 at the nominal k and Io
NOMINAL_K = 0.125
NOMINAL_IO = 1e-9
SHAPE_CURRENTS = np.arange(-8, 9, 2) * 1e-9
CAP_FREQUENCY = 100e3


class BenchError(Exception):
    pass


SOURCE_LINES = """\
* input sources, 100 G || 0.5 p
ii1 0 in1 0
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 0
rin2 in2 0 100g
cin2 in2 0 0.5p
"""

BIAS_INPUT = """\
* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def head(title, header, netlist, extra=""):
    return f"{title}\n.include {header}\n{OPTIONS}\n{extra}.include {netlist}\n"


def bit_source(bit):
    magnitude = "(abs(v(code)) + 0.5)"
    return f"btrim{bit} trim{bit}_drive 0 v = {{vdd}} * (floor({magnitude} / {2 ** bit}) - 2 * floor({magnitude} / {2 ** (bit + 1)}))\n"


def osc_deck(header, netlist):
    first, second, third = OSC_CURRENTS
    step, later = OSC_STEPS
    edge = 10e-9
    current = (f"pwl(0 {first:g} {step:g} {first:g} {step + edge:g} {second:g} "
               f"{later:g} {second:g} {later + edge:g} {third:g})")
    ramp_to = OSC_STEPS[RAMP_SEGMENT] if RAMP_SEGMENT < len(OSC_STEPS) else OSC_STOP
    return head("model: oscillator from a supply ramp, three charging currents", header, netlist) + f"""
vsup vdd 0 pwl(0 0 10u {{vdd}})
vref_supply vdd_ref 0 pwl(0 0 10u {{vdd}})

* charge current, cascoded pmos mirror as in the bias block, read at vc
iref charge_gate 0 {current}
xmr charge_gate charge_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo charge_a charge_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc charge_out charge_cascode charge_a vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vcascode charge_cascode 0 pwl(0 0 10u {{vdd-1.0}})
vcharge charge_out vc 0

* comparator starving current
icmp vdd i_cmp 10n
rcmp i_cmp 0 100G
ccmp i_cmp 0 0.5p

xosc vdd 0 vc i_cmp fout osc
cw_fout fout 0 5f

.control
set num_threads=1
save v(xosc.pulse) v(vc) i(vcharge)
tran 10n {OSC_STOP:g} 0
wrdata osc.dat v(xosc.pulse) i(vcharge)
meas tran ramp_bottom min v(vc) from={ramp_to - RAMP_SPAN:g} to={ramp_to:g}
meas tran ramp_top max v(vc) from={ramp_to - RAMP_SPAN:g} to={ramp_to:g}
let ramp_mean = (ramp_bottom + ramp_top) / 2
set ramp_mean = $&ramp_mean
echo "ramp_bottom = $&ramp_bottom"
echo "ramp_top = $&ramp_top"
destroy all

source core.cir
source blocks.cir
echo "model bench finished"
.endc
.end
"""


def core_deck(header, netlist):
    bits = "".join(bit_source(bit) for bit in range(model.MAGNITUDE_BITS))
    return head("model: core, trim DAC and steer into vc held at the ramp's mean", header, netlist) + f""".include {ROOT}/ip/core.spice

vsup vdd 0 {{vdd}}
{BIAS_INPUT}
{SOURCE_LINES}
xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core
xdac vdd 0 i_dac trim5 trim4 trim3 trim2 trim1 trim0 outp outn trim_dac
xsteer vdd 0 i_steer outp outn vc steer steer

* steer through 1 k; the signed code on vcode sets the trim pins, trim5 high for a negative code
vst steer_drive 0 {{vdd}}
rst steer_drive steer 1k
vcode code 0 0
btrim5 trim5_drive 0 v = {{vdd}} * u(-v(code) - 0.5)
{bits}rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* wire loads as in the whole circuit
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_vc vc 0 3f
cw_dac i_dac 0 2f
cw_steer i_steer 0 2f

* the oscillator's nodes held: the ramp at its mean, the comparator's diode at 0.4 V
vvc vc 0 dc 0.7 ac 1
vosc i_osc 0 0.7
vcmp i_cmp 0 0.4

.control
alter vvc dc = $ramp_mean
alter vosc dc = $ramp_mean

save i(vvc)
dc vcode -{model.FULL_SCALE} {model.FULL_SCALE} 1
wrdata dac.dat i(vvc)
destroy all

alter vcode dc = 0
save i(vvc)
dc ii1 -6n 6n 6n ii2 -6n 6n 6n
wrdata gain.dat i(vvc)
destroy all

alter ii2 dc = {model.TEST_CURRENT:g}
save i(vvc) v(in1) v(xcore.vref)
dc ii1 {SHAPE_CURRENTS[0]:g} {SHAPE_CURRENTS[-1]:g} {SHAPE_CURRENTS[1] - SHAPE_CURRENTS[0]:g}
wrdata shape.dat i(vvc) v(in1) v(xcore.vref)
destroy all
alter ii2 dc = 0

* capacitance at vc and the held levels in each steer state
save all
op
let level = v(outp)
set outp_level = $&level
let level = v(outn)
set outn_level = $&level
echo "outp_v = $outp_level"
echo "outn_v = $outn_level"
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let cap = -imag(i(vvc)) / (2 * pi * {CAP_FREQUENCY:g})
echo "cap_vc_state = $&cap"
destroy all
alter vst dc = 0
op
let current = i(vvc)
echo "vc_current_dump = $&current"
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let cap = -imag(i(vvc)) / (2 * pi * {CAP_FREQUENCY:g})
echo "cap_dump_state = $&cap"
destroy all
.endc
.end
"""


def blocks_deck(header, netlist):
    """Bias, amp and splitter side by side and unconnected, each with its own bench sources.

    KLU breaks .noise, so this circuit uses the sparse solver."""
    title = "model: bias block with the charging current's noise, amp and splitter blocks on bench currents"
    return (head(title, header, netlist, ".option sparse\n") + "\nvsup vdd 0 {vdd}\n" + BIAS_BLOCK + amp_block()
            + SPLITTER_BLOCK + ".control\n" + BIAS_CONTROL + AMP_CONTROL + amp_sweeps() + SPLITTER_CONTROL + ".endc\n.end\n")


BIAS_BLOCK = """

* bias input: 1 nA sink under an nmos cascode
iib ib_foot 0 dc 1n ac 1
rib ib_foot 0 1t
vibc ib_gate 0 0.8
xibc ibias ib_gate ib_foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cib ibias 0 0.5p

xbias vdd 0 ibias vref io_amp io_split i_osc i_dac i_cmp i_steer bias

* receivers: the ramp held at its mean, the cells' diodes read through ammeters
vvc i_osc_sense 0 0.7
vosc i_osc i_osc_sense 0
xrcmp i_cmp i_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsteer i_steer i_steer 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp io_amp_load io_amp_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vio_amp io_amp_load io_amp 0
xrsplit io_split_load io_split_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vio_split io_split_load io_split 0

* noise current of the charging branch as a voltage across 1 ohm
hsense inoise 0 vosc 1
"""

BIAS_CONTROL = """\
alter vvc dc = $ramp_mean
op
let value = i(vosc)
echo "i_osc = $&value"
let value = i(vio_amp)
set io_amp_level = $&value
echo "io_amp = $io_amp_level"
let value = i(vio_split)
set io_split_level = $&value
echo "io_split = $io_split_level"
let value = v(vref)
set vref_level = $&value
echo "vref = $vref_level"
noise v(inoise) iib dec 20 0.01 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
destroy all
"""


def amp_block():
    ia, ib = amp_drive()
    return f"""
* amp block on bench currents for Io, IA and IB
vamp_ref amp_vref 0 0.4
iamp_io amp_io 0 {NOMINAL_IO:g}
iamp_a amp_ia 0 {ia:.9g}
iamp_b amp_ib 0 {ib:.9g}
ii1 0 amp_in1 0
rin1 amp_in1 0 100g
cin1 amp_in1 0 0.5p
xamp vdd 0 amp_vref amp_in1 amp_in1 amp_io amp_ia amp_ib amp_outp amp_outn amp
cw_in1 amp_in1 0 5f
cw_amp_ref amp_vref 0 5f
cw_ia amp_ia 0 3f
cw_ib amp_ib 0 3f
cw_amp_io amp_io 0 3f

* outputs held at the steer cell's levels, read as ammeters
voutp amp_outp 0 1.4
voutn amp_outn 0 0.35
"""


AMP_CONTROL = """\
alter vamp_ref dc = $vref_level
alter iamp_io dc = $io_amp_level
alter voutp dc = $outp_level
alter voutn dc = $outn_level
"""


def amp_drive():
    ia, ib = model.splitter(model.TEST_CURRENT, NOMINAL_K, NOMINAL_IO)
    return float(ia), float(ib)


def amp_sweeps():
    ia, ib = amp_drive()
    lines = []
    for name, (first, second) in (("amp_pos", (ia, ib)), ("amp_neg", (ib, ia))):
        lines += [f"alter iamp_a dc = {first:.9g}", f"alter iamp_b dc = {second:.9g}", "save i(voutp) i(voutn)",
                  f"dc ii1 {-model.TEST_CURRENT:g} {model.TEST_CURRENT:g} {2 * model.TEST_CURRENT:g}",
                  f"wrdata {name}.dat i(voutp) i(voutn)", "destroy all"]
    return "\n".join(lines) + "\n"


SPLITTER_BLOCK = f"""
* splitter block on a bench current for Io, IA and IB into the amp's unit diodes
vsplit_ref split_vref 0 0.4
isplit_io split_io 0 {NOMINAL_IO:g}
ii2 0 split_in2 0
rin2 split_in2 0 100g
cin2 split_in2 0 0.5p
xsplitter vdd 0 split_vref split_in2 split_in2 split_io split_ia split_ib splitter
xpia ia_load ia_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
via ia_load split_ia 0
xpib ib_load ib_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib ib_load split_ib 0
cw_in2 split_in2 0 5f
cw_split_ref split_vref 0 5f
cw_split_ia split_ia 0 3f
cw_split_ib split_ib 0 3f
cw_split_io split_io 0 3f

"""

SPLITTER_CONTROL = f"""\
alter vsplit_ref dc = $vref_level
alter isplit_io dc = $io_split_level
save i(via) i(vib)
dc ii2 {-model.TEST_CURRENT:g} {model.TEST_CURRENT:g} {model.TEST_CURRENT:g}
wrdata split.dat i(via) i(vib)
destroy all
"""


# running ngspice

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open|failed!|singular matrix|"
                   r"cannot recover|Unknown|not found|no convergence", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I | re.M)

INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def write_decks(header, netlist, folder):
    decks = {"model.sp": osc_deck, "core.cir": core_deck, "blocks.cir": blocks_deck}
    for name, deck in decks.items():
        (folder / name).write_text(deck(header, netlist))
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")


def run_ngspice(folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "model.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "model.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (model.log)")
    found = ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"ngspice reported: {line.strip()} (model.log)")
    if "model bench finished" not in text:
        raise BenchError("ngspice stopped before the last block (model.log)")
    return text


def scalars(text):
    values = {}
    for name, value in VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def scalar(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"no value for {name} in model.log")
    return values[name]


def load(folder, name, columns, rows=None):
    """Columns of a wrdata file: the sweep once, then each vector's values."""
    path = Path(folder) / name
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns or (rows is not None and data.shape[0] != rows):
        raise BenchError(f"{path}: expected {rows or 'some'} rows of {columns} vectors, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# fits

def crossings(time, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def oscillator_fit(folder, vdd):
    """Charge and fixed time from the settled periods at each charging current."""
    time, (pulse, current) = load(folder, "osc.dat", 2)
    edges = crossings(time, pulse, vdd / 2)
    bounds = (0.0, *OSC_STEPS, OSC_STOP)
    periods, currents = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size < 1 + OSC_SETTLING_PERIODS + OSC_MEASURED_PERIODS:
            raise BenchError(f"osc.dat: {inside.size} reset pulses between {begin:g} and {end:g} s")
        first, last = inside[-OSC_MEASURED_PERIODS - 1], inside[-1]
        span = (time >= first) & (time <= last)
        periods.append((last - first) / OSC_MEASURED_PERIODS)
        currents.append(np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]))
    periods, currents = np.array(periods), np.array(currents)
    if np.any(currents <= 0):
        raise BenchError("osc.dat: charging current not positive")
    # T = C dV / I + t_fixed, least squares over the currents
    design = np.column_stack([1.0 / currents, np.ones_like(currents)])
    (charge, fixed_time), *_ = np.linalg.lstsq(design, periods, rcond=None)
    return charge, fixed_time, periods, currents


def shape_fit(currents, output, io, slope):
    """Slope ratio of GA and GB over Go from the core's output against Iin1."""
    argument = np.arcsinh(currents / (2.0 * io))

    def residual(ratio):
        design = np.column_stack([np.sinh(ratio * argument), np.ones_like(argument)])
        solution, *_ = np.linalg.lstsq(design, output, rcond=None)
        return float(np.sum((design @ solution - output) ** 2))

    low, high = 0.5, 1.5
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if residual(left) < residual(right):
            high = right
        else:
            low = left
    return (low + high) / 2.0


def block_parameters(header, netlist, folder, temperature=None, vdd=None):
    """Simulate the blocks in one ngspice process and return the fitted model.Parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27)) if temperature is None else temperature
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8)) if vdd is None else vdd
    write_decks(header, netlist, folder)
    values = scalars(run_ngspice(folder))
    return fit(folder, values, temperature, vdd)


def fit(folder, values, temperature, vdd):
    charge_osc, fixed_time, _, _ = oscillator_fit(folder, vdd)
    swing = scalar(values, "ramp_top") - scalar(values, "ramp_bottom")

    codes, (vc_current,) = load(folder, "dac.dat", 1, model.CODES.size)
    if not np.allclose(codes, model.CODES, atol=1e-6):
        raise BenchError("dac.dat: codes out of order")
    offset = float(vc_current[model.FULL_SCALE])
    levels = vc_current - offset

    io = scalar(values, "io_amp")
    io_split = scalar(values, "io_split")

    _, (split_a, split_b) = load(folder, "split.dat", 2, 3)
    k = float(((split_a[2] - split_b[2]) - (split_a[0] - split_b[0])) / (2.0 * model.TEST_CURRENT))

    shape_in, (shape_out, in1, vref) = load(folder, "shape.dat", 3, SHAPE_CURRENTS.size)
    argument = np.arcsinh(shape_in / (2.0 * io))
    design = np.column_stack([argument, np.ones_like(argument)])
    (slope, _), *_ = np.linalg.lstsq(design, in1 - vref, rcond=None)
    slope_ratio = shape_fit(shape_in, shape_out, io, slope)

    # the amp block's four points against the cell equations at the same drive
    ia, ib = amp_drive()
    responses = []
    for name in ("amp_pos", "amp_neg"):
        _, (sourced, sunk) = load(folder, f"{name}.dat", 2, 2)
        responses.append(sourced + sunk)
    measured = (responses[0][1] - responses[0][0]) - (responses[1][1] - responses[1][0])
    ideal = 2.0 * (model.amplifier_output(model.TEST_CURRENT, ia, ib, io, slope, slope_ratio)
                   - model.amplifier_output(model.TEST_CURRENT, ib, ia, io, slope, slope_ratio))
    amp_scale = float(measured / ideal)

    cap_vc = scalar(values, "cap_vc_state")
    cap_dump = scalar(values, "cap_dump_state")
    frequency, (noise,) = load(folder, "noise.dat", 1)
    parameters = model.Parameters(
        temperature=temperature, i_osc=scalar(values, "i_osc"), io=io, io_split=io_split, k=k,
        amp_scale=amp_scale, slope=float(slope), slope_ratio=slope_ratio,
        charge=float(charge_osc + cap_dump * swing), t_fixed=float(fixed_time), swing=swing,
        c_vc=cap_dump, c_diff=cap_vc - cap_dump, offset=offset, offset_dump=scalar(values, "vc_current_dump"),
        dac_levels=levels, noise_frequency=frequency, noise_density=noise ** 2)
    parameters.gain_per_na = model.model_gain_per_na(parameters)
    if parameters.charge <= 0 or not math.isfinite(parameters.gain_per_na):
        raise BenchError("fitted parameters out of range")
    return parameters


def core_gain_per_na(folder):
    """The extracted core's gain by the gain bench's four points, offset cancelled."""
    _, (output,) = load(folder, "gain.dat", 1, 9)
    return float((output[8] - output[6] - output[2] + output[0]) / (4.0 * model.TEST_CURRENT ** 2) * 1e-9)


def run_seed():
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed.strip() else 0


def figures(parameters, folder, corner, seed):
    rng = np.random.default_rng([seed, zlib.crc32(corner.encode())])
    calibration, covariance = model.calibrate_with_noise(parameters, rng)
    core_gain = core_gain_per_na(folder)
    current, charge = parameters.state(0, 0)
    rest_period = model.period(current, charge, parameters.t_fixed)
    jitter = model.jitter_estimate_pct(parameters.noise_frequency, parameters.noise_density, current, rest_period)
    reference = calibration.windows[0]
    return {
        "offset_cal_na": calibration.offset_cal * 1e9,
        "cal_time_ms": calibration.time * 1e3,
        "gain_agreement_pct": abs(parameters.gain_per_na / core_gain - 1.0) * 100.0,
        "jitter_pct": jitter,
        "final_code": calibration.code,
        "reference_count": reference.count,
        "window_noise_estimate_last_sigma_na": math.sqrt(covariance[-1, -1]) * 1e9,
        "gain_model_per_na": parameters.gain_per_na,
        "gain_core_per_na": core_gain,
        "i_osc_na": parameters.i_osc * 1e9,
        "io_na": parameters.io * 1e9,
        "io_split_na": parameters.io_split * 1e9,
        "k": parameters.k,
        "amp_scale": parameters.amp_scale,
        "slope_factor": parameters.slope_factor,
        "slope_ratio": parameters.slope_ratio,
        "charge_fc": parameters.charge * 1e15,
        "t_fixed_ns": parameters.t_fixed * 1e9,
        "swing_v": parameters.swing,
        "period_dump_us": rest_period * 1e6,
        "c_vc_ff": parameters.c_vc * 1e15,
        "c_diff_ff": parameters.c_diff * 1e15,
        "offset_na": parameters.offset * 1e9,
        "offset_dump_na": parameters.offset_dump * 1e9,
        "dac_plus_31_na": parameters.level(model.FULL_SCALE) * 1e9,
        "dac_minus_31_na": parameters.level(-model.FULL_SCALE) * 1e9,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.stderr.write(f"model_bench: {missing} is not set\n")
        return 2
    try:
        parameters = block_parameters(header, netlist, folder)
        results = figures(parameters, folder, corner, run_seed())
    except (BenchError, ValueError, np.linalg.LinAlgError) as error:
        sys.stderr.write(f"model_bench: {error}\n")
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            sys.stderr.write(f"model_bench: {name} is not finite\n")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
