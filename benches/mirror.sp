picxo_mirror testbench
.param vdd=1.8
.param mc_mm_switch=1

* supply with a 1 us ramp at power-up
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vmvdd vdd vdd_dut 0

* host reference, 1 uA with 100 Mohm source resistance
iref_host vdd ibias dc 1u pwl(0 0 1u 1u)
rhost vdd ibias 100meg

* test input, high from 20 us to 40 us
* vtestdc is stepped by alter for the operating points, where the pwl sits at 0.
vtest test_src 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
vtestdc test_drv test_src 0
rtest test_drv test 1k

xdut ibias test iref ib_amp ib_det ib_slc vdd_dut 0 picxo_mirror

* loads, pfet diodes as in the receiving blocks
* For the held-voltage operating points vload drops to 0, which turns the
* iref diode off, and rhold drops to 1 ohm.
vmiref iref_load iref 0
vload vdd_load 0 dc {vdd} pwl(0 0 1u {vdd})
xpiref iref_load iref_load vdd_load vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rhold iref_load iref_hold 1e12
vhold iref_hold 0 1.0

vmamp amp_load ib_amp 0
xpamp amp_load amp_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdet det_load ib_det 0
xpdet det_load det_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmslc slc_load ib_slc 0
xpslc slc_load slc_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set failed = 0

* power-up and test edges
* Gear integration, because trap rings without decay on the leg drain
* charge after a test edge and the ringing shows up in the ammeter.
option method=gear
tran 10n 60u 0 20n
let vsup = v(vdd)[length(v(vdd)) - 1]
set supply = $&vsup

* Every measure starts from a sentinel, because a failed meas keeps the
* value it held before.
let iref_norm = -1
let iref_test = -1
let iref_back = -1
let amp_norm = -1
let amp_test = -1
let det_norm = -1
let slc_norm = -1
let idd_norm = -1
let idd_test = -1
let amp_min = -1
meas tran iref_norm find i(vmiref) at=19u
meas tran iref_test find i(vmiref) at=39u
meas tran iref_back find i(vmiref) at=59u
meas tran amp_norm find i(vmamp) at=19u
meas tran amp_test find i(vmamp) at=39u
meas tran det_norm find i(vmdet) at=19u
meas tran slc_norm find i(vmslc) at=19u
meas tran idd_norm avg i(vmvdd) from=15u to=19u
meas tran idd_test avg i(vmvdd) from=35u to=39u
meas tran amp_min min i(vmamp) from=40u to=45u
if iref_norm < 0 | iref_test < 0 | iref_back < 0 | amp_norm < 0 | amp_test < 0
  set failed = 1
end
if det_norm < 0 | slc_norm < 0 | idd_norm = -1 | idd_test = -1 | amp_min = -1
  set failed = 1
end

* settling to 1 %
let err_amp = abs(i(vmamp) - amp_norm) / amp_norm
let err_test = abs(i(vmiref) - iref_test) / iref_test
let err_back = abs(i(vmiref) - iref_back) / iref_back
let t_amp = -1
let t_test = -1
let t_back = -1
meas tran t_amp when err_amp=0.01 cross=last from=0 to=19u
meas tran t_test when err_test=0.01 cross=last from=20u to=39u
meas tran t_back when err_back=0.01 cross=last from=40u to=59u
if t_amp < 0 | t_test < 0 | t_back < 0
  set failed = 1
end

* transient figures
if $failed = 0
  let ratio = iref_test / iref_norm
  let iref_norm_ua = iref_norm * 1e6
  let iref_test_ua = iref_test * 1e6
  let iref_back_ua = iref_back * 1e6
  let ib_amp_ua = amp_norm * 1e6
  let ib_amp_shift_pct = 100 * (amp_test - amp_norm) / amp_norm
  let ib_amp_dip_pct = 100 * (amp_norm - amp_min) / amp_norm
  let ib_det_ua = det_norm * 1e6
  let ib_slc_ua = slc_norm * 1e6
  let idd_norm_na = idd_norm * 1e9
  let idd_test_na = idd_test * 1e9
  let startup_us = t_amp * 1e6
  let settle_test_us = (t_test - 20u) * 1e6
  let settle_norm_us = (t_back - 40u) * 1e6
  echo "iref_norm_ua = $&iref_norm_ua"
  echo "iref_test_ua = $&iref_test_ua"
  echo "ratio = $&ratio"
  echo "iref_back_ua = $&iref_back_ua"
  echo "ib_amp_ua = $&ib_amp_ua"
  echo "ib_amp_shift_pct = $&ib_amp_shift_pct"
  echo "ib_amp_dip_pct = $&ib_amp_dip_pct"
  echo "ib_det_ua = $&ib_det_ua"
  echo "ib_slc_ua = $&ib_slc_ua"
  echo "idd_norm_na = $&idd_norm_na"
  echo "idd_test_na = $&idd_test_na"
  echo "startup_us = $&startup_us"
  echo "settle_test_us = $&settle_test_us"
  echo "settle_norm_us = $&settle_norm_us"
else
  echo "mirror bench: a transient measure failed"
end

* operating points, iref on its pfet diode
* A failed op falls back to a transient op without a word, so every op is
* checked against its expected node voltages.
alter vtestdc dc = 0
op
let check = v(ibias) gt 0.4 and v(ibias) lt 1.2 and i(vmiref) gt 0.5e-6
set op_ok = $&check
set op_norm = $&i(vmiref)
set op_vg = $&v(ibias)
set op_vref = $&v(iref)
alter vtestdc dc = $supply
op
let check = v(ibias) gt 0.4 and v(ibias) lt 1.2 and i(vmiref) gt 0.2e-6
set op_ok = ( $op_ok $&check )
set op_test = $&i(vmiref)

* operating points, iref held
alter vload dc = 0
alter rhold 1
let held_v = vector(4)
let held_v[0] = 0.3
let held_v[1] = 0.5
let held_v[2] = $supply - 0.5
let held_v[3] = $supply - 0.4
set held_list = ( $&held_v )
set held_norm = ( )
set held_test = ( )
foreach level $held_list
  alter vhold dc = $level
  alter vtestdc dc = 0
  op
  let check = abs(v(iref) - $level) lt 1e-3 and v(ibias) gt 0.4 and v(ibias) lt 1.2
  set op_ok = ( $op_ok $&check )
  set held_norm = ( $held_norm $&i(vmiref) )
  alter vtestdc dc = $supply
  op
  let check = abs(v(iref) - $level) lt 1e-3 and v(ibias) gt 0.4 and v(ibias) lt 1.2
  set op_ok = ( $op_ok $&check )
  set held_test = ( $held_test $&i(vmiref) )
end

* operating point figures
let checks = vector(10)
let index = 0
foreach flag $op_ok
  let checks[index] = $flag
  let index = index + 1
end
if index = 10 & mean(checks) = 1
  let hn = vector(4)
  let ht = vector(4)
  let index = 0
  foreach value $held_norm
    let hn[index] = $value
    let index = index + 1
  end
  let index = 0
  foreach value $held_test
    let ht[index] = $value
    let index = index + 1
  end
  let ratio_op = $op_test / $op_norm
  let ibias_v = $op_vg
  let iref_pin_v = $op_vref
  let ratio_0v5 = ht[1] / hn[1]
  let ratio_top = ht[2] / hn[2]
  let ratio_cross = ht[2] / hn[1]
  let iref_0v3_ua = hn[0] * 1e6
  let iref_top_ua = hn[3] * 1e6
  let compliance_pct = 100 * (hn[3] - hn[0]) / hn[1]
  echo "ratio_op = $&ratio_op"
  echo "ibias_v = $&ibias_v"
  echo "iref_pin_v = $&iref_pin_v"
  echo "ratio_0v5 = $&ratio_0v5"
  echo "ratio_top = $&ratio_top"
  echo "ratio_cross = $&ratio_cross"
  echo "iref_0v3_ua = $&iref_0v3_ua"
  echo "iref_top_ua = $&iref_top_ua"
  echo "compliance_pct = $&compliance_pct"
else
  echo "mirror bench: an operating point check failed ($op_ok)"
end
rusage time
.endc
.end
