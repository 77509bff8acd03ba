* testedge: test raised under a ringing crystal at Q 50,000; current ratio 32 us later and the gate's excursion
.param vdd=1.8
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/xtal_q50k.inc
vdd vdd 0 {vdd}
vxd vdd xd 0
ihost vdd ibias 1u
vtest tsrc 0 pwl 0 0 15u 0 15.001u {vdd}
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

.save v(xg) v(vdd) v(xcore.xosc.drain) i(vxd) v(xcore.vctl) v(xcore.vref) v(xcore.xloop.vreff)
.control
tran 2n 75u 0 2n
meas tran i_norm avg i(vxd) from=10u to=15u
meas tran i_32us avg i(vxd) from=45u to=50u
meas tran i_late avg i(vxd) from=70u to=75u
meas tran xg_low min v(xg) from=15u to=75u
let vgd = v(xcore.xosc.drain) - v(xg)
meas tran vgd_peak max vgd from=15u to=75u
meas tran vctl_low min v(xcore.vctl) from=15u to=75u
meas tran pp_before pp v(xg) from=10u to=15u
let residual = v(xcore.xloop.vreff) - v(xcore.vref)
meas tran residual_32us avg residual from=46u to=48u
meas tran pp_late pp v(xg) from=70u to=75u
let ratio_32us = i_32us / i_norm
let ratio_late = i_late / i_norm
let vgd_max_v = vgd_peak
let xg_min_mv = 1000 * xg_low
let vctl_min_v = vctl_low
let vg_before_mv = 500 * pp_before
let vg_late_mv = 500 * pp_late
let ref_residual_mv = 1000 * abs(residual_32us)
echo "ratio_32us = $&ratio_32us"
echo "ratio_late = $&ratio_late"
echo "vgd_max_v = $&vgd_max_v"
echo "xg_min_mv = $&xg_min_mv"
echo "vctl_min_v = $&vctl_min_v"
echo "vg_before_mv = $&vg_before_mv"
echo "vg_late_mv = $&vg_late_mv"
echo "ref_residual_mv = $&ref_residual_mv"
rusage time
.endc
.end
