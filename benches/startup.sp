* startup: 1 us supply ramp with ibias rising with it, crystal at Q 1,000, no kick
.param vdd=1.8
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/xtal_q1k.inc
vdd vdd 0 pwl 0 0 1u {vdd}
vxd vdd xd 0
ihost vdd ibias pwl 0 0 1u 1u
vtest tsrc 0 0
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer
xxtal xg 0 xtal_q1k

.save v(clk) i(vxd)
.control
tran 2n 120u 0 2n uic
meas tran i0_30 find i(vxd) at=30u
meas tran i0_end avg i(vxd) from=110u to=120u
let i0_30us_ua = 1e6 * i0_30
let i0_end_ua = 1e6 * i0_end
echo "i0_30us_ua = $&i0_30us_ua"
echo "i0_end_ua = $&i0_end_ua"
wrdata clk.txt v(clk)
.endc
.end
