* testmode: core current at xd in normal and test mode, one mismatch sample
* Both readings come from one transient from power-up, because the reference
* filter's pseudo-resistor leaves vreff undefined in a dc operating point: the
* fast-settle switch sets it, as it does on the chip. Normal mode is read at
* 95 us, because at ss_cold the loop still recovers from its power-up overshoot
* at 60 us.
.param vdd=1.8
.param mc_mm_switch=1
.include cells/picxo_core.spice
.include benches/pins.inc
vdd vdd 0 pwl 0 0 1u {vdd}
vxd vdd xd 0
ihost vdd ibias pwl 0 0 1n 0 1u 1u
vtest tsrc 0 pwl 0 0 100u 0 100.001u {vdd}
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

.save i(vxd) v(vdd) v(test) v(xcore.vctl) v(xcore.xs) v(xcore.vref) v(xcore.xloop.vreff)
.control
tran 20n 180u 0 100n uic
meas tran i_norm avg i(vxd) from=95u to=100u
meas tran i_test avg i(vxd) from=175u to=180u
meas tran i_test_32 avg i(vxd) from=131u to=133u
meas tran vctl_norm avg v(xcore.vctl) from=95u to=100u
meas tran vctl_test avg v(xcore.vctl) from=175u to=180u
meas tran xs_norm avg v(xcore.xs) from=95u to=100u
meas tran xs_test avg v(xcore.xs) from=175u to=180u
meas tran vref_norm avg v(xcore.vref) from=95u to=100u
meas tran vref_test avg v(xcore.vref) from=175u to=180u
meas tran vreff_test avg v(xcore.xloop.vreff) from=175u to=180u
meas tran test_pin avg v(test) from=175u to=180u
let ratio = i_test / i_norm
let ratio_32us = i_test_32 / i_norm
let i0_norm_ua = 1e6 * i_norm
let i0_test_ua = 1e6 * i_test
let filter_residual_mv = 1000 * abs(vreff_test - vref_test)
if i0_norm_ua < 1 or test_pin < 0.9 * v(vdd)[length(v(vdd)) - 1]
  echo "testmode: the run did not reach the two modes"
  quit 1
end
echo "ratio = $&ratio"
echo "ratio_32us = $&ratio_32us"
echo "i0_norm_ua = $&i0_norm_ua"
echo "i0_test_ua = $&i0_test_ua"
echo "vctl_norm_v = $&vctl_norm"
echo "vctl_test_v = $&vctl_test"
echo "xs_norm_v = $&xs_norm"
echo "xs_test_v = $&xs_test"
echo "vref_norm_v = $&vref_norm"
echo "vref_test_v = $&vref_test"
echo "filter_residual_mv = $&filter_residual_mv"
rusage time
.endc
.end
