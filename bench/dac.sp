trim dac static transfer, carry step and supply current

* the default gmin of 1e-12 S across every junction adds 0.4 pA per drain, more than the
* leakage measured here and enough to bend the steps, so it is lowered
.option gmin=1e-15

vdd vdd 0 {vdd}

* reference from the bias block
iref vdd iref dc 1n
rref vdd iref 1T
cref vdd iref 0.5p

* steer cascodes held as ammeters
voutp outp 0 {vdd-0.4}
voutn outn 0 0.35

* trim pins
vt5 t5 0 dc 0
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 outp outn trim_dac

.control
set noaskquit
let level = vector(64)
let vsup = vector(2)
let failures = vector(2)
let failures[0] = 0

op
let vsup[0] = v(vdd)
destroy all

* codes 0..31 positive, 32..63 negative; every point is checked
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

let i_p0 = level[0]
echo "i_p0_na = $&i_p0"
let i_m0 = level[32]
echo "i_m0_na = $&i_m0"
let i_p1 = level[1]
echo "i_p1_na = $&i_p1"
let i_m1 = level[33]
echo "i_m1_na = $&i_m1"
let i_p15 = level[15]
echo "i_p15_na = $&i_p15"
let i_p16 = level[16]
echo "i_p16_na = $&i_p16"
let i_m15 = level[47]
echo "i_m15_na = $&i_m15"
let i_m16 = level[48]
echo "i_m16_na = $&i_m16"
let i_p31 = level[31]
echo "i_p31_na = $&i_p31"
let i_m31 = level[63]
echo "i_m31_na = $&i_m31"

* leakage at code 0 of either sign, in pA
let leak = 1000 * max(abs(level[0]), abs(level[32]))
echo "leak_code0_pa = $&leak"

* steps against the mean step of each sign
let lsb_p = (level[31] - level[0]) / 31
let lsb_m = (level[32] - level[63]) / 31
echo "lsb_p_na = $&lsb_p"
echo "lsb_m_na = $&lsb_m"
let carry_p = level[16] - level[15]
let carry_m = level[47] - level[48]
echo "carry_step_p_na = $&carry_p"
echo "carry_step_m_na = $&carry_m"
let carry_err = max(abs(carry_p - lsb_p), abs(carry_m - lsb_m))
echo "carry_err_na = $&carry_err"
let dnl = 0
let code = 0
while code < 31
  let step_p = abs(level[code + 1] - level[code] - lsb_p)
  let step_m = abs(level[code + 32] - level[code + 33] - lsb_m)
  let dnl = max(dnl, max(step_p, step_m))
  let code = code + 1
end
echo "dnl_worst_na = $&dnl"

* supply current at code 0 from a transient
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
save i(vdd)
tran 0.1u 40u
meas tran supply avg i(vdd) from=10u to=40u
let supply_na = -supply * 1e9
echo "supply_na = $&supply_na"
let op_failures = failures[0]
echo "op_failures = $&op_failures"
.endc

.end
