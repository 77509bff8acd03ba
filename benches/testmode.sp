* testmode: core current at xd in normal and test mode, one mismatch sample
.param vdd=1.8
.param mc_mm_switch=1
.include cells/picxo_core.spice
.include benches/pins.inc
vdd vdd 0 {vdd}
vxd vdd xd 0
ihost vdd ibias 1u
vtest tsrc 0 0
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

.control
op
let i0_norm_ua = 1e6 * vxd#branch
let vctl_norm = v(xcore.vctl)
let xs_norm = v(xcore.xs)
let vref_norm = v(xcore.vref)
let vtop = v(vdd)
set i_norm = $&i0_norm_ua
set vtop = $&vtop
echo "i0_norm_ua = $&i0_norm_ua"
echo "vctl_norm_v = $&vctl_norm"
echo "xs_norm_v = $&xs_norm"
echo "vref_norm_v = $&vref_norm"

alter vtest dc = $vtop
op
let i0_test_ua = 1e6 * vxd#branch
let ratio = i0_test_ua / $i_norm
let vctl_test = v(xcore.vctl)
let xs_test = v(xcore.xs)
let vref_test = v(xcore.vref)
let test_pin = v(test)
if $i_norm < 1 or test_pin < 0.9 * $vtop
  echo "testmode: operating points not in the two modes"
  quit 1
end
echo "ratio = $&ratio"
echo "i0_test_ua = $&i0_test_ua"
echo "vctl_test_v = $&vctl_test"
echo "xs_test_v = $&xs_test"
echo "vref_test_v = $&vref_test"
.endc
.end
