* detector_match: amp minus amp_ref at no signal and at 400 mV, one mismatch sample
.param vdd=1.8
.param mc_mm_switch=1

* The run starts from the detector's operating point, its rest state, where the
* no-signal reading is taken; the reading over its first and second us must agree,
* or the operating point was not that rest state. Against a 1 us supply ramp with
* the readings at 10 and 22 us, det_400_ratio agreed to the printed digit and
* det_zero_mv within 0.4 uV in all 80 samples (CI run of 223496c against the release run).
vdd vdd 0 {vdd}

* mirror leg sinking 0.5 uA
vdd_ref vdd_ref 0 {vdd}
iref vdd_ref sink_bias 0.5u
rref vdd_ref sink_bias 100meg
xn_sink_diode sink_bias sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_sink ib_det sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate at 1.0 V through 2 kohm with 2 pF, 400 mV from 2 us
venvelope envelope 0 pwl 0 0 2u 0 2.2u 0.4
bgate gate_source 0 v = 1.0 + v(envelope) * sin(2 * pi * 16e6 * time)
rgate gate_source xg 2k
cgate xg 0 2p

xdet xg amp amp_ref ib_det vdd 0 picxo_detector
camp amp 0 1p
camp_ref amp_ref 0 1p

.save v(amp) v(amp_ref)
.control
tran 0.5n 14u 0 1.5n
let reading = v(amp) - v(amp_ref)
meas tran read_0 avg reading from=0 to=2u
meas tran read_0a avg reading from=0 to=1u
meas tran read_0b avg reading from=1u to=2u
meas tran read_400 avg reading from=12u to=14u
let zero_drift_mv = 1000 * (read_0b - read_0a)
if abs(zero_drift_mv) > 0.1
  echo "detector_match: the no-signal reading moved by $&zero_drift_mv mV, so the run did not start at rest"
  quit 1
end
let det_zero_mv = 1000 * read_0
let det_400_ratio = read_400 / 0.4
echo "det_zero_mv = $&det_zero_mv"
echo "zero_drift_mv = $&zero_drift_mv"
echo "det_400_ratio = $&det_400_ratio"
rusage time
.endc
.end
