* hold_start: window comparator and hold from both starts, vreff held low or high at power-up
.param vdd=1.8
.include cells/picxo_core.spice

.subckt start_fixture vdd
xcore xg vdd iref ib_amp vdd 0 picxo_core
xbias ibias 0 iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
ihost vdd ibias pwl 0 0 1n 0 1u 1u
rhost vdd ibias 100meg
rdet vdd ib_det 1meg
rslc vdd ib_slc 1meg
c0 xg 0 2p
.ends

* vreff starts low or high, with the switch open (hold low) or closed (hold high)
vdd vdd 0 pwl 0 0 1u {vdd}
xa vdd start_fixture
xb vdd start_fixture
xc vdd start_fixture
xd vdd start_fixture
.ic v(xa.xcore.xloop.hold)=0 v(xa.xcore.xloop.vreff)=0
.ic v(xb.xcore.xloop.hold)=0 v(xb.xcore.xloop.vreff)={vdd}
.ic v(xc.xcore.xloop.hold)={vdd} v(xc.xcore.xloop.vreff)=0
.ic v(xd.xcore.xloop.hold)={vdd} v(xd.xcore.xloop.vreff)={vdd}

* the residual is read to 0.1 mV on a 0.3 to 0.7 V node
.options reltol=1e-4

.save v(vdd) v(xa.xcore.vref) v(xb.xcore.vref) v(xc.xcore.vref) v(xd.xcore.vref)
+ v(xa.xcore.xloop.vreff) v(xb.xcore.xloop.vreff) v(xc.xcore.xloop.vreff) v(xd.xcore.xloop.vreff)
+ v(xa.xcore.xloop.settle) v(xb.xcore.xloop.settle) v(xc.xcore.xloop.settle) v(xd.xcore.xloop.settle)
.control
tran 20n 160u 0 500n uic
let res_a = v(xa.xcore.xloop.vreff) - v(xa.xcore.vref)
meas tran mres_a avg res_a from=150u to=160u
meas tran msw_a max v(xa.xcore.xloop.settle) from=150u to=160u
let res_b = v(xb.xcore.xloop.vreff) - v(xb.xcore.vref)
meas tran mres_b avg res_b from=150u to=160u
meas tran msw_b max v(xb.xcore.xloop.settle) from=150u to=160u
let res_c = v(xc.xcore.xloop.vreff) - v(xc.xcore.vref)
meas tran mres_c avg res_c from=150u to=160u
meas tran msw_c max v(xc.xcore.xloop.settle) from=150u to=160u
let res_d = v(xd.xcore.xloop.vreff) - v(xd.xcore.vref)
meas tran mres_d avg res_d from=150u to=160u
meas tran msw_d max v(xd.xcore.xloop.settle) from=150u to=160u
let low_open_mv = 1000 * abs(mres_a)
echo "residual_low_open_mv = $&low_open_mv"
let high_open_mv = 1000 * abs(mres_b)
echo "residual_high_open_mv = $&high_open_mv"
let low_closed_mv = 1000 * abs(mres_c)
echo "residual_low_closed_mv = $&low_closed_mv"
let high_closed_mv = 1000 * abs(mres_d)
echo "residual_high_closed_mv = $&high_closed_mv"
let start_residual = max(max(low_open_mv, high_open_mv), max(low_closed_mv, high_closed_mv))
let start_switch = max(max(msw_a, msw_b), max(msw_c, msw_d))
echo "start_residual_mv = $&start_residual"
echo "start_switch_v = $&start_switch"
rusage time
.endc
.end
