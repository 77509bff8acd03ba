PICXO detector bench: amplitude steps, dc level of xg, input load

.param vdd=1.8
.param freq=16e6

* supply, ramped over 1 us
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* bias sink of the mirror, with a finite output impedance
vdd_ref vdd_ref 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd_ref sink_bias 0.5u
rref vdd_ref sink_bias 100meg
xn_sink_diode sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_sink ib_det sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of the core: dc level and amplitude envelope, 2 kohm and 2 pF
* Steps of 10 us: 0, 100, 200, 400, 600 mV at 1.0 V, then 400 mV at 0.6 V and at 1.45 V.
vlevel level 0 dc 1.0 pwl(0 0 1u 1.0 52u 1.0 52.5u 0.6 62u 0.6 62.5u 1.45)
venvelope envelope 0 dc 0 pwl(0 0 12u 0 12.2u 0.1 22u 0.1 22.2u 0.2 32u 0.2 32.2u 0.4
+ 42u 0.4 42.2u 0.6 52u 0.6 52.2u 0.4)
bgate gate_source 0 v = v(level) + v(envelope)*sin(2*pi*freq*time)
vgate_ac gate_ac gate_source dc 0 ac 1
rgate gate_ac xg 2k
cgate xg vss 2p
vsense xg xg_pin dc 0

xdet xg_pin amp amp_ref ib_det vdd vss picxo_detector

* test pin loads
camp amp vss 1p
camp_ref amp_ref vss 1p

.control
tran 0.5n 72u 0 1.5n
let reading = v(amp) - v(amp_ref)

* reading per amplitude, last 2 us of each step
meas tran read_0 avg reading from=10u to=12u
meas tran read_100 avg reading from=20u to=22u
meas tran read_200 avg reading from=30u to=32u
meas tran read_400 avg reading from=40u to=42u
meas tran read_600 avg reading from=50u to=52u
meas tran read_low avg reading from=60u to=62u
meas tran read_high avg reading from=70u to=72u

* amplitude that reaches xg through 2 kohm and 2 pF, each step
meas tran xg_hi_100 max v(xg) from=20u to=22u
meas tran xg_lo_100 min v(xg) from=20u to=22u
meas tran xg_hi_200 max v(xg) from=30u to=32u
meas tran xg_lo_200 min v(xg) from=30u to=32u
meas tran xg_hi_400 max v(xg) from=40u to=42u
meas tran xg_lo_400 min v(xg) from=40u to=42u
meas tran xg_hi_600 max v(xg) from=50u to=52u
meas tran xg_lo_600 min v(xg) from=50u to=52u

* sink headroom, supply current, gate and bias levels
meas tran amp_min min v(amp) from=5u to=72u
meas tran amp_ref_min min v(amp_ref) from=5u to=72u
meas tran idd avg i(vdd) from=5u to=72u
meas tran gate_peak max v(xdet.peak_gate) from=40u to=42u
meas tran gate_valley min v(xdet.peak_gate) from=40u to=42u
meas tran bias_level avg v(xdet.gate_bias) from=10u to=12u
meas tran peak_gate_max max v(xdet.peak_gate) from=0 to=72u
meas tran replica_gate_max max v(xdet.replica_gate) from=0 to=72u
meas tran amp_top max v(amp) from=40u to=42u
meas tran amp_bottom min v(amp) from=40u to=42u

* input admittance at 400 mV, fundamental over 32 periods
let phase = 2*pi*16e6*time
let v_sin = v(xg)*sin(phase)
let v_cos = v(xg)*cos(phase)
let i_sin = i(vsense)*sin(phase)
let i_cos = i(vsense)*cos(phase)
meas tran v_sin_sum integ v_sin from=40u to=42u
meas tran v_cos_sum integ v_cos from=40u to=42u
meas tran i_sin_sum integ i_sin from=40u to=42u
meas tran i_cos_sum integ i_cos from=40u to=42u
let magnitude = v_sin_sum^2 + v_cos_sum^2
let conductance = (i_sin_sum*v_sin_sum + i_cos_sum*v_cos_sum)/magnitude
let susceptance = (i_cos_sum*v_sin_sum - i_sin_sum*v_cos_sum)/magnitude

* settling after 200 to 400 mV, one average per period
let period = 1/16e6
let start = 32u
let final = read_400
let tolerance = 0.02*abs(final)
let settle = 0
let failed = 0
let k = 0
while k < 160
  let t1 = start + k*period
  let t2 = t1 + period
  let window = 1e9
  meas tran window avg reading from=$&t1 to=$&t2
  if window > 1e8
    let failed = 1
  end
  if abs(window - final) > tolerance
    let settle = t2 - start
  end
  let k = k + 1
end

let det_read_0mv = 1000*read_0
let xg_amp_100mv = 500*(xg_hi_100 - xg_lo_100)
let xg_amp_200mv = 500*(xg_hi_200 - xg_lo_200)
let xg_amp_400mv = 500*(xg_hi_400 - xg_lo_400)
let xg_amp_600mv = 500*(xg_hi_600 - xg_lo_600)
let det_read_100mv = 1000*read_100
let det_read_200mv = 1000*read_200
let det_read_400mv = 1000*read_400
let det_read_600mv = 1000*read_600
let det_read_400mv_dc600mv = 1000*read_low
let det_read_400mv_dc1450mv = 1000*read_high
let det_sink_min_mv = 1000*min(amp_min, amp_ref_min)
let det_settle_us = 1e6*settle
if failed > 0
  let det_settle_us = 1e9
end
let det_idd_ua = -1e6*idd
let det_gate_swing_mv = 500*(gate_peak - gate_valley)
let det_bias_mv = 1000*bias_level
let det_ripple_mv = 1000*(amp_top - amp_bottom)
let det_cin_400mv_ff = 1e15*susceptance/(2*pi*16e6)
let det_rin_400mv_mohm = 1e-6/conductance
let det_gate_max_mv = 1000*max(peak_gate_max, replica_gate_max)

echo "det_read_0mv = $&det_read_0mv"
echo "xg_amp_100mv = $&xg_amp_100mv"
echo "xg_amp_200mv = $&xg_amp_200mv"
echo "xg_amp_400mv = $&xg_amp_400mv"
echo "xg_amp_600mv = $&xg_amp_600mv"
echo "det_read_100mv = $&det_read_100mv"
echo "det_read_200mv = $&det_read_200mv"
echo "det_read_400mv = $&det_read_400mv"
echo "det_read_600mv = $&det_read_600mv"
echo "det_read_400mv_dc600mv = $&det_read_400mv_dc600mv"
echo "det_read_400mv_dc1450mv = $&det_read_400mv_dc1450mv"
echo "det_sink_min_mv = $&det_sink_min_mv"
echo "det_settle_us = $&det_settle_us"
echo "det_idd_ua = $&det_idd_ua"
echo "det_gate_swing_mv = $&det_gate_swing_mv"
echo "det_bias_mv = $&det_bias_mv"
echo "det_ripple_mv = $&det_ripple_mv"
echo "det_gate_max_mv = $&det_gate_max_mv"
echo "det_cin_400mv_ff = $&det_cin_400mv_ff"
echo "det_rin_400mv_mohm = $&det_rin_400mv_mohm"

* input load at 16 MHz, small signal at the 1.0 V level
op
let det_op_bias_mv = 1000*v(xdet.gate_bias)
let det_op_gate_mv = 1000*v(xdet.peak_gate)
echo "det_op_bias_mv = $&det_op_bias_mv"
echo "det_op_gate_mv = $&det_op_gate_mv"
ac lin 1 16meg 16meg
let admittance = i(vsense)/v(xg_pin)
let det_cin_ff = 1e15*imag(admittance)/(2*pi*16e6)
let det_rin_mohm = 1e-6/real(admittance)

echo "det_cin_ff = $&det_cin_ff"
echo "det_rin_mohm = $&det_rin_mohm"
rusage time
.endc

.end
