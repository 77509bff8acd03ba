* test edge from power-up: circuit and readings shared by the testmode and testhold decks
* Both modes come from one transient from power-up, because gmin leaves the
* reference filter's pseudo-resistor undefined in a dc operating point: the
* fast-settle switch sets vreff, as it does on the chip. Normal mode is read at
* 95 us, because at ss_cold the loop still recovers from its power-up overshoot
* at 60 us. Test mode and the residual are read 150 us after the edge, once the
* hold has let the switch open.
vdd vdd 0 pwl 0 0 1u {vdd}
vxd vdd xd 0
ihost vdd ibias pwl 0 0 1n 0 1u 1u
vtest tsrc 0 pwl 0 0 100u 0 100.001u {vdd}
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

* the residual is read to 0.1 mV on a 0.3 V node
.options reltol=1e-4

.save i(vxd) v(vdd) v(test) v(xcore.vctl) v(xcore.xs) v(xcore.vref) v(xcore.xloop.vreff)
+ v(xcore.xloop.settle) v(xcore.xloop.unbal)
.control
tran 20n 260u 0 500n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
meas tran i_norm avg i(vxd) from=95u to=100u
meas tran i_test avg i(vxd) from=250u to=260u
meas tran i_test_32 avg i(vxd) from=131u to=133u
meas tran vctl_norm avg v(xcore.vctl) from=95u to=100u
meas tran vctl_test avg v(xcore.vctl) from=250u to=260u
meas tran xs_norm avg v(xcore.xs) from=95u to=100u
meas tran xs_test avg v(xcore.xs) from=250u to=260u
meas tran vref_norm avg v(xcore.vref) from=95u to=100u
meas tran vref_test avg v(xcore.vref) from=250u to=260u
meas tran vreff_test avg v(xcore.xloop.vreff) from=250u to=260u
meas tran test_pin avg v(test) from=250u to=260u
meas tran switch_norm max v(xcore.xloop.settle) from=95u to=100u
meas tran switch_test max v(xcore.xloop.settle) from=250u to=260u

* hold after the edge: last balance of the window comparator to the switch opening
meas tran t_balance when v(xcore.xloop.unbal)=$half fall=last from=100u
meas tran t_open when v(xcore.xloop.settle)=$half fall=last from=100u
let ratio = i_test / i_norm
let ratio_32us = i_test_32 / i_norm
let i0_norm_ua = 1e6 * i_norm
let i0_test_ua = 1e6 * i_test
if i0_norm_ua < 1 or test_pin < 0.9 * v(vdd)[length(v(vdd)) - 1]
  echo "testmode: the run did not reach the two modes"
  quit 1
end
let filter_residual_mv = 1000 * abs(vreff_test - vref_test)
let switch_v = switch_test
let hold_us = 1e6 * (t_open - t_balance)
let open_after_edge_us = 1e6 * (t_open - 100u)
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
echo "switch_norm_v = $&switch_norm"
echo "switch_v = $&switch_v"
echo "hold_us = $&hold_us"
echo "open_after_edge_us = $&open_after_edge_us"
echo "filter_residual_mv = $&filter_residual_mv"
rusage time
.endc
