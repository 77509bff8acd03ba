* testedge: test raised under a ringing crystal at Q 50,000; the gate's excursion after the edge
.param vdd=1.8
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/xtal_q50k.inc
vdd vdd 0 {vdd}
vxd vdd xd 0
ihost vdd ibias 1u
vtest tsrc 0 pwl 0 0 10u 0 10.001u {vdd}
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

.save v(xg) v(vdd) v(xcore.xosc.drain) i(vxd) v(xcore.vctl)
.control
tran 2n 50u 0 2n
meas tran i_norm avg i(vxd) from=6u to=10u
meas tran i_late avg i(vxd) from=46u to=50u
meas tran pp_before pp v(xg) from=6u to=10u
meas tran pp_late pp v(xg) from=46u to=50u
meas tran xg_low min v(xg) from=10u to=50u
meas tran vctl_low min v(xcore.vctl) from=10u to=50u
let vgd = v(xcore.xosc.drain) - v(xg)
meas tran vgd_peak max vgd from=10u to=50u
let vgd_near = vgd_peak - 1m
set vgd_near = $&vgd_near
meas tran vgd_peak_at when vgd=$vgd_near rise=1 from=10u
let ratio_late = i_late / i_norm
let vgd_max_v = vgd_peak
let vgd_peak_after_edge_us = 1e6 * (vgd_peak_at - 10u)
let xg_min_mv = 1000 * xg_low
let vctl_min_v = vctl_low
let vg_before_mv = 500 * pp_before
let vg_late_mv = 500 * pp_late

* a peak in the last 8 us may still be rising, so the window was too short
if vgd_peak_at > 42u
  echo "testedge: gate-drain peak at the end of the window, $&vgd_peak_after_edge_us us after the edge"
  quit 1
end
echo "ratio_late = $&ratio_late"
echo "vgd_max_v = $&vgd_max_v"
echo "vgd_peak_after_edge_us = $&vgd_peak_after_edge_us"
echo "xg_min_mv = $&xg_min_mv"
echo "vctl_min_v = $&vctl_min_v"
echo "vg_before_mv = $&vg_before_mv"
echo "vg_late_mv = $&vg_late_mv"
rusage time
.endc
.end
