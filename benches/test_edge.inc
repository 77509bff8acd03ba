* test edge from power-up: circuit and readings shared by the testmode and testhold decks
* Both modes come from one transient from power-up, because gmin leaves the
* reference filter's pseudo-resistor undefined in a dc operating point: the
* fast-settle switch sets vreff, as it does on the chip. Normal mode is read
* 170 to 180 us after power-up and test mode with the residual 150 to 160 us after
* the edge, each once the hold has let the switch open; switch_v is the switch
* gate over both readings.
vdd vdd 0 pwl 0 0 1u {vdd}
vxd vdd xd 0
ihost vdd ibias pwl 0 0 1n 0 1u 1u
vtest tsrc 0 pwl 0 0 180u 0 180.001u {vdd}
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer

* the residual is read to 0.1 mV on a 0.3 V node
.options reltol=1e-4

.save i(vxd) v(vdd) v(test) v(xcore.vctl) v(xcore.xs) v(xcore.vref) v(xcore.xloop.vreff)
+ v(xcore.xloop.settle) v(xcore.xloop.unbal)
+ v(xcore.xloop.tail) v(xcore.xloop.n1) v(xcore.xloop.o1)
.control
tran 20n 340u 0 500n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
meas tran i_norm avg i(vxd) from=170u to=180u
meas tran i_test avg i(vxd) from=330u to=340u
meas tran i_test_32 avg i(vxd) from=211u to=213u
meas tran vctl_norm avg v(xcore.vctl) from=170u to=180u
meas tran vctl_test avg v(xcore.vctl) from=330u to=340u
meas tran xs_norm avg v(xcore.xs) from=170u to=180u
meas tran xs_test avg v(xcore.xs) from=330u to=340u
meas tran vref_norm avg v(xcore.vref) from=170u to=180u
meas tran vref_test avg v(xcore.vref) from=330u to=340u
meas tran vreff_test avg v(xcore.xloop.vreff) from=330u to=340u
* the pair's drain headroom in test mode, where xs is lowest
let vsd_xs = v(xcore.xloop.tail) - v(xcore.xloop.n1)
let vsd_ref = v(xcore.xloop.tail) - v(xcore.xloop.o1)
meas tran vsd_xs_test avg vsd_xs from=330u to=340u
meas tran vsd_ref_test avg vsd_ref from=330u to=340u
meas tran test_pin avg v(test) from=330u to=340u
meas tran switch_norm max v(xcore.xloop.settle) from=170u to=180u
meas tran switch_test max v(xcore.xloop.settle) from=330u to=340u

* holds: last balance of the window comparator to the switch opening, after
* power-up and after the edge
meas tran t_open_up when v(xcore.xloop.settle)=$half fall=last to=180u
meas tran t_balance when v(xcore.xloop.unbal)=$half fall=last from=180u
meas tran t_open when v(xcore.xloop.settle)=$half fall=last from=180u
let ratio = i_test / i_norm
let ratio_32us = i_test_32 / i_norm
let i0_norm_ua = 1e6 * i_norm
let i0_test_ua = 1e6 * i_test
if i0_norm_ua < 1 or test_pin < 0.9 * v(vdd)[length(v(vdd)) - 1]
  echo "testmode: the run did not reach the two modes"
  quit 1
end
let filter_residual_mv = 1000 * abs(vreff_test - vref_test)
let switch_v = switch_norm
if switch_test > switch_v
  let switch_v = switch_test
end
let hold_us = 1e6 * (t_open - t_balance)
let open_after_edge_us = 1e6 * (t_open - 180u)
let open_after_power_up_us = 1e6 * t_open_up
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
echo "switch_test_v = $&switch_test"
echo "switch_v = $&switch_v"
echo "hold_us = $&hold_us"
echo "open_after_edge_us = $&open_after_edge_us"
echo "open_after_power_up_us = $&open_after_power_up_us"
echo "pair_vsd_xs_test_v = $&vsd_xs_test"
echo "pair_vsd_ref_test_v = $&vsd_ref_test"
echo "filter_residual_mv = $&filter_residual_mv"
rusage time
.endc
