* model_kick: whole circuit with the Q 1,000 crystal started near its amplitude, for the model's comparison
.param i_start=150u
.include benches/pins.inc
.include benches/xtal_q1k.inc
.include cells/picxo_core.spice
vdd vdd 0 {vdd}
vxd vdd xd 0
ihost vdd ibias 1u
vtest tsrc 0 0
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer
xxtal xg 0 xtal_q1k

* istart holds the motional current through the operating point and lets go at
* 1 ns, so the gate starts near 0.5 V at tt instead of growing from a kick
istart xxtal.m2 xxtal.m1 pwl 0 {i_start} 1n 0

.save v(xg) v(amp) v(amp_ref) i(vxd)
.control
tran 2n 24u 0 2n
wrdata kick_xg.txt v(xg)
meas tran xg_max max v(xg) from=20u to=24u
meas tran xg_min min v(xg) from=20u to=24u
meas tran xg_mean avg v(xg) from=20u to=24u
meas tran pp_early pp v(xg) from=16u to=20u
meas tran core_mean avg i(vxd) from=20u to=24u
meas tran amp_mean avg v(amp) from=20u to=24u
meas tran ref_mean avg v(amp_ref) from=20u to=24u

* frequency over 60 whole periods of the last window
set level = $&xg_mean
meas tran t_first when v(xg)=$level rise=1 from=20u
meas tran t_last when v(xg)=$level rise=61 from=20u

let vg_peak_mv = 1000 * (xg_max - xg_min) / 2
let vg_drift_pct = 100 * ((xg_max - xg_min) / pp_early - 1)
let kick_hz = 60 / (t_last - t_first)
let i0_osc_ua = 1e6 * core_mean
let det_read_mv = 1000 * (amp_mean - ref_mean)
echo "vg_peak_mv = $&vg_peak_mv"
echo "vg_drift_pct = $&vg_drift_pct"
echo "kick_hz = $&kick_hz"
echo "i0_osc_ua = $&i0_osc_ua"
echo "det_read_mv = $&det_read_mv"
echo "xg_mean_v = $&xg_mean"
rusage time
.endc
.end
