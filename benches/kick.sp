* kick: steady gate amplitude after a kick, crystal at Q 1,000 released with 160 uA in its motional arm
.param vdd=1.8
.param ibias=1u
.include cells/picxo_core.spice
.include cells/picxo_top.spice
.include benches/pins.inc
xtop xg ibias test clk amp amp_ref vdd 0 picxo_top
.include benches/xtal_q1k.inc
vdd vdd 0 {vdd}
ihost vdd ibias {ibias}
vtest tsrc 0 0
* the kick: lm carries 160 uA through the operating point and lets go at 1 ns. The
* gate is then within 4% of its settled amplitude 5 us later at every corner, so the
* envelope's slow approach (about 20 us, the Q 1,000 crystal's 2 L / Rm) starts small;
* 130 uA left it 8 to 12% under and needed 70 us for the same drift (runs at four
* corners on the extracted core, peak-to-peak in 5 us windows).
xxtal xg 0 xtal_q1k i_start=160u

.save v(xg) v(amp) v(amp_ref) v(vdd) v(xtop.xcore.xosc.drain)
.control
tran 2n 45u 0 2n
meas tran xg_max max v(xg) from=35u to=45u
meas tran xg_min min v(xg) from=35u to=45u
meas tran xg_mean avg v(xg) from=35u to=45u
meas tran pp_early pp v(xg) from=25u to=35u
meas tran amp_mean avg v(amp) from=35u to=45u
meas tran ref_mean avg v(amp_ref) from=35u to=45u
meas tran amp_min min v(amp) from=20u to=45u
meas tran ref_min min v(amp_ref) from=20u to=45u
meas tran xg_low min v(xg) from=2u to=45u
let vgd = v(xtop.xcore.xosc.drain) - v(xg)
meas tran vgd_peak max vgd from=2u to=45u
let vg_peak_mv = 1000 * (xg_max - xg_min) / 2
let vg_drift_pct = 100 * ((xg_max - xg_min) / pp_early - 1)
let xg_min_mv = 1000 * xg_min
let xg_mean_v = xg_mean
let vgd_max_v = vgd_peak
let det_read_mv = 1000 * (amp_mean - ref_mean)
let det_ratio = det_read_mv / vg_peak_mv
let amp_v = amp_mean
let amp_ref_v = ref_mean
let sink_min_mv = 1000 * min(amp_min, ref_min)
echo "vg_peak_mv = $&vg_peak_mv"
echo "vg_drift_pct = $&vg_drift_pct"
echo "xg_min_mv = $&xg_min_mv"
echo "xg_mean_v = $&xg_mean_v"
echo "vgd_max_v = $&vgd_max_v"
echo "det_read_mv = $&det_read_mv"
echo "det_ratio = $&det_ratio"
echo "amp_v = $&amp_v"
echo "amp_ref_v = $&amp_ref_v"
echo "sink_min_mv = $&sink_min_mv"
rusage time
.endc
.end
