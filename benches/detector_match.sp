* detector_match: amp minus amp_ref at no signal and at 400 mV, one mismatch sample
.param vdd=1.8
.param mc_mm_switch=1

vdd vdd 0 pwl 0 0 1u {vdd}

* mirror leg sinking 0.5 uA
vdd_ref vdd_ref 0 pwl 0 0 1u {vdd}
iref vdd_ref sink_bias 0.5u
rref vdd_ref sink_bias 100meg
xn_sink_diode sink_bias sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_sink ib_det sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate at 1.0 V through 2 kohm with 2 pF, 400 mV from 12 us
venvelope envelope 0 pwl 0 0 12u 0 12.2u 0.4
bgate gate_source 0 v = 1.0 + v(envelope) * sin(2 * pi * 16e6 * time)
rgate gate_source xg 2k
cgate xg 0 2p

xdet xg amp amp_ref ib_det vdd 0 picxo_detector
camp amp 0 1p
camp_ref amp_ref 0 1p

.save v(amp) v(amp_ref)
.control
tran 0.5n 24u 0 1.5n
let reading = v(amp) - v(amp_ref)
meas tran read_0 avg reading from=10u to=12u
meas tran read_400 avg reading from=22u to=24u
let det_zero_mv = 1000 * read_0
let det_400_ratio = read_400 / 0.4
echo "det_zero_mv = $&det_zero_mv"
echo "det_400_ratio = $&det_400_ratio"
rusage time
.endc
.end
