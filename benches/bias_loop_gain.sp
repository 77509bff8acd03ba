* bias_loop_gain: error amplifier gain from xs to vctl, vctl held near 0.9 V by a dc servo
.param vdd=1.8
* 1 uA in normal mode, 0.4 uA in test mode
.param iref=1u
vdd vdd 0 {vdd}

* mirror legs, Rref and the core's load on vctl
iiref iref 0 {iref}
iibamp ib_amp 0 1u
rref vref 0 60k
rg vctl vg 10meg
cg vg 0 2.3p

xdut xs vref vctl iref ib_amp vdd 0 picxo_bias_loop

* servo: xs follows vref plus whatever error holds vctl at 0.9 V; the 1e9 H and
* 1 F split opens it above a few uHz, so the ac run sees the open amplifier
efb nfb 0 vctl 0 1
lfb nfb nfl 1e9
cfb nfl 0 1
bxs xsdc 0 v = v(vref) + v(nfl) - 0.9
vin xs xsdc dc 0 ac 1

* The pseudo-resistor alone sets vreff in the operating point, so vreff_error_mv
* shows that it sits on vref, and settle_op_v that the switch is open.
.control
op
let vctl_op = v(vctl)
let xs_op = v(xs)
let vref_op = v(vref)
let vreff_error = 1000 * (v(xdut.vreff) - v(vref))
let settle_op = v(xdut.settle)
let offset_mv = 1000 * (v(xs) - v(xdut.vreff))
echo "vctl_op_v = $&vctl_op"
echo "xs_op_v = $&xs_op"
echo "vref_op_v = $&vref_op"
echo "vreff_error_mv = $&vreff_error"
echo "settle_op_v = $&settle_op"
echo "offset_mv = $&offset_mv"
ac dec 20 0.01 100
let g = db(v(vctl) / (v(xs) - v(xdut.vreff)))
meas ac g_1hz find g at=1
meas ac g_slow find g at=0.01
let dc_gain_db = g_1hz
let gain_0p01hz_db = g_slow
echo "dc_gain_db = $&dc_gain_db"
echo "gain_0p01hz_db = $&gain_0p01hz_db"
rusage time
.endc
.end
