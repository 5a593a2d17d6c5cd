icpt_dac: step, reach and monotonicity of botrms_ota's intercept DAC, in volts at the OTA input
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.3}
XRsp cm msp 0 rppd w=1u l=103u
XRsn cm msn 0 rppd w=1u l=103u
Iib vdd ib 10u
Vout iout 0 0.5
V9 ic9 0 0
V8 ic8 0 0
V7 ic7 0 0
V6 ic6 0 0
V5 ic5 0 0
V4 ic4 0 0
V3 ic3 0 0
V2 ic2 0 0
V1 ic1 0 0
V0 ic0 0 0
X1 msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 iout ib vdd 0 botrms_ota
XRchk vdd rchk 0 rppd w=1u l=18.45u b=3
Vrchk rchk 0 {vdd-0.3}
.control
op
let sup = v(vdd)
let rch = 0.3 / i(vrchk)
set vsup = $&sup
set ract = $&rch
destroy all
let iout = vector(1024)
let code = 0
while code < 1024
  let rest = code
  let b9 = floor(rest / 512)
  let rest = rest - 512 * b9
  let b8 = floor(rest / 256)
  let rest = rest - 256 * b8
  let b7 = floor(rest / 128)
  let rest = rest - 128 * b7
  let b6 = floor(rest / 64)
  let rest = rest - 64 * b6
  let b5 = floor(rest / 32)
  let rest = rest - 32 * b5
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alter v9 dc = b9 * $vsup
  alter v8 dc = b8 * $vsup
  alter v7 dc = b7 * $vsup
  alter v6 dc = b6 * $vsup
  alter v5 dc = b5 * $vsup
  alter v4 dc = b4 * $vsup
  alter v3 dc = b3 * $vsup
  alter v2 dc = b2 * $vsup
  alter v1 dc = b1 * $vsup
  alter v0 dc = b0 * $vsup
  op
  let now = i(vout)
  set now = $&now
  destroy all
  let iout[code] = $now
  let code = code + 1
end
let ract = $ract
let mean_step = (iout[1023] - iout[0]) / 1023
let k = 0
let least = 1
while k < 1023
  let s = (iout[k + 1] - iout[k]) / mean_step
  if s < least
    let least = s
  end
  let k = k + 1
end
let step_uv = mean_step * ract * 1e6
let reach_low = (iout[512] - iout[0]) * ract * 1e3
let reach_high = (iout[1023] - iout[512]) * ract * 1e3
let reach_mv = reach_low
if reach_high < reach_low
  let reach_mv = reach_high
end
let min_step_lsb = least
let i512_ua = iout[512] * 1e6
echo "step_uv = $&step_uv"
echo "reach_mv = $&reach_mv"
echo "reach_low_mv = $&reach_low"
echo "reach_high_mv = $&reach_high"
echo "min_step_lsb = $&min_step_lsb"
echo "iout_512_ua = $&i512_ua"
.endc
.end
