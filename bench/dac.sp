trim dac static transfer, carry steps, compliance, supply current and settling

* the default gmin of 1e-12 S across every junction adds 0.4 pA per drain, more than the
* leakage measured here and enough to bend the steps, so it is lowered
.option gmin=1e-15

vdd vdd 0 {vdd}

* reference, 1 nA under a pmos cascode as the bias block delivers it
iref vdd ref_foot dc 1n
rref vdd ref_foot 1T
vref_gate ref_gate 0 {vdd-1.2}
xref_cascode iref ref_gate ref_foot vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steer cascodes held as ammeters
voutp outp 0 {vdd-0.4}
voutn outn 0 0.35

* trim pins, 1 ns edges through 1 k
vt5 t5 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
vt4 t4 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
vt3 t3 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
vt2 t2 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
vt1 t1 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
vt0 t0 0 dc 0 pulse(0 0 2u 1n 1n 1 2)
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 outp outn trim_dac

* wire load estimate
cw_iref iref 0 10f
cw_trim5 trim5 0 2f
cw_trim4 trim4 0 2f
cw_trim3 trim3 0 2f
cw_trim2 trim2 0 2f
cw_trim1 trim1 0 2f
cw_trim0 trim0 0 2f

.control
set noaskquit
let level = vector(64)
let edge = vector(4)
let vsup = vector(2)
let failures = vector(2)
let failures[0] = 0

op
let vsup[0] = v(vdd)
destroy all

* codes 0..31 positive, 32..63 negative, net current into vc in nA
let code = 0
while code < 64
  let sign = floor(code / 32)
  let magnitude = code - 32 * sign
  let b0 = (magnitude - 2 * floor(magnitude / 2)) * vsup[0]
  let b1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup[0]
  let b2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup[0]
  let b3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup[0]
  let b4 = floor(magnitude / 16) * vsup[0]
  let b5 = sign * vsup[0]
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  let level[code] = (i(voutp) + i(voutn)) * 1e9
  let supply = -i(vdd) * 1e9
  if (v(iref) < 0.1) | (v(iref) > 0.6) | (supply < 1) | (supply > 20) | (abs(level[code]) > 3)
    echo "error: operating point at code $&code is not valid"
    let failures[0] = failures[0] + 1
  end
  destroy all
  let code = code + 1
end

* least-squares step of each side against its magnitude, and of both against the signed code
let sum_p = 0
let sum_n = 0
let sum_xy_p = 0
let sum_xy_n = 0
let magnitude = 0
while magnitude < 32
  let sum_p = sum_p + level[magnitude]
  let sum_n = sum_n + level[magnitude + 32]
  let sum_xy_p = sum_xy_p + (magnitude - 15.5) * level[magnitude]
  let sum_xy_n = sum_xy_n + (magnitude - 15.5) * level[magnitude + 32]
  let magnitude = magnitude + 1
end
let lsb_p = sum_xy_p / 2728
let lsb_n = -sum_xy_n / 2728
let mean_p = sum_p / 32
let mean_n = sum_n / 32
let lsb = (sum_xy_p - sum_xy_n + 15.5 * (sum_p - sum_n)) / 20832
echo "lsb_na = $&lsb"
echo "lsb_pos_na = $&lsb_p"
echo "lsb_neg_na = $&lsb_n"

let full_p = level[31]
let full_n = level[63]
echo "full_scale_pos_na = $&full_p"
echo "full_scale_neg_na = $&full_n"

* dnl of each side against its own fitted step, and of the mean step across zero
let cross = (level[1] - level[33]) / 2
let dnl = abs(cross / lsb - 1)
let inl = 0
let magnitude = 0
while magnitude < 32
  let inl_p = (level[magnitude] - mean_p - lsb_p * (magnitude - 15.5)) / lsb_p
  let inl_n = (level[magnitude + 32] - mean_n + lsb_n * (magnitude - 15.5)) / lsb_n
  let inl = max(inl, max(abs(inl_p), abs(inl_n)))
  if magnitude > 0
    let dnl_p = (level[magnitude] - level[magnitude - 1]) / lsb_p - 1
    let dnl_n = (level[magnitude + 31] - level[magnitude + 32]) / lsb_n - 1
    let dnl = max(dnl, max(abs(dnl_p), abs(dnl_n)))
  end
  let magnitude = magnitude + 1
end
echo "worst_dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"

let sign_ok = 0
if (level[1] > 0) & (level[1] > level[0]) & (level[33] < 0) & (level[33] < level[32])
  let sign_ok = 1
end
echo "sign_ok = $&sign_ok"

* carry_step_na is the 15 to 16 step's error against the fitted step, signed, on
* the side where it is larger
let carry_p = level[16] - level[15] - lsb_p
let carry_n = level[47] - level[48] - lsb_n
let carry = carry_p
if abs(carry_n) > abs(carry_p)
  let carry = carry_n
end
echo "carry_step_pos_na = $&carry_p"
echo "carry_step_neg_na = $&carry_n"
echo "carry_step_na = $&carry"

let zero = max(abs(level[0]), abs(level[32]))
echo "zero_na = $&zero"

* full scale at both ends of the steer cascodes' range
let vtop = vsup[0]
let p_high = vtop - 0.30
let p_low = vtop - 0.45
let p_mid = vtop - 0.4
alter vt4 dc = $&vtop
alter vt3 dc = $&vtop
alter vt2 dc = $&vtop
alter vt1 dc = $&vtop
alter vt0 dc = $&vtop
alter vt5 dc = 0
alter voutp dc = $&p_high
op
let edge[0] = i(voutp) * 1e9
destroy all
alter voutp dc = $&p_low
op
let edge[1] = i(voutp) * 1e9
destroy all
alter voutp dc = $&p_mid
alter vt5 dc = $&vtop
alter voutn dc = 0.30
op
let edge[2] = i(voutn) * 1e9
destroy all
alter voutn dc = 0.45
op
let edge[3] = i(voutn) * 1e9
destroy all
alter voutn dc = 0.35
let compliance = 100 * max(abs(edge[0] - edge[1]) / abs(full_p), abs(edge[3] - edge[2]) / abs(full_n))
echo "compliance_pct = $&compliance"

* supply at code 0 from a transient, the reference included
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vt5 dc = 0
save i(vdd)
tran 0.1u 20u
meas tran vdd_current_a avg i(vdd) from=5u to=20u
let current = -vdd_current_a * 1e9
echo "supply_na = $&current"
destroy all

* Settling: each transient starts from the operating point of its first code, steps
* the pins at 2 us and reads the output 10 us later against the static level. The
* steps are the sign change at the major carry both ways, and 0 to +16 both ways.
let step_from = vector(4)
let step_to = vector(4)
let step_from[0] = 15
let step_to[0] = 48
let step_from[1] = 48
let step_to[1] = 15
let step_from[2] = 0
let step_to[2] = 16
let step_from[3] = 16
let step_to[3] = 0
let settle = 0
let step = 0
while step < 4
  let first = step_from[step]
  let last = step_to[step]
  let from_level = (first - 2 * floor(first / 2)) * vsup[0]
  let to_level = (last - 2 * floor(last / 2)) * vsup[0]
  alter @vt0[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt0 dc = $&from_level
  let from_level = (floor(first / 2) - 2 * floor(first / 4)) * vsup[0]
  let to_level = (floor(last / 2) - 2 * floor(last / 4)) * vsup[0]
  alter @vt1[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt1 dc = $&from_level
  let from_level = (floor(first / 4) - 2 * floor(first / 8)) * vsup[0]
  let to_level = (floor(last / 4) - 2 * floor(last / 8)) * vsup[0]
  alter @vt2[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt2 dc = $&from_level
  let from_level = (floor(first / 8) - 2 * floor(first / 16)) * vsup[0]
  let to_level = (floor(last / 8) - 2 * floor(last / 16)) * vsup[0]
  alter @vt3[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt3 dc = $&from_level
  let from_level = (floor(first / 16) - 2 * floor(first / 32)) * vsup[0]
  let to_level = (floor(last / 16) - 2 * floor(last / 32)) * vsup[0]
  alter @vt4[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt4 dc = $&from_level
  let from_level = (floor(first / 32) - 2 * floor(first / 64)) * vsup[0]
  let to_level = (floor(last / 32) - 2 * floor(last / 64)) * vsup[0]
  alter @vt5[pulse] = [ $&from_level $&to_level 2u 1n 1n 1 2 ]
  alter vt5 dc = $&from_level
  save i(voutp) i(voutn)
  tran 0.1u 12u
  meas tran out_p find i(voutp) at=12u
  meas tran out_n find i(voutn) at=12u
  let residual = abs((out_p + out_n) * 1e9 - level[last])
  echo "settle_na_$&step = $&residual"
  let settle = max(settle, residual)
  destroy all
  let step = step + 1
end
echo "settle_10us_na = $&settle"

let op_failures = failures[0]
echo "op_failures = $&op_failures"
.endc

.end
