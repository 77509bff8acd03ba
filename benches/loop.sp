* loop: bias-loop gain broken at vctl, dc closed, Middlebrook double injection
.param vdd=1.8
.include benches/pins.inc
vdd vdd 0 {vdd}
ihost vdd ibias 1u
vtest tsrc 0 0
xosc xg xs vdd vc vref vdd 0 picxo_colpitts
xloop xs vref va iref ib_amp vdd 0 picxo_bias_loop
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer
vinj vc va dc 0 ac 1
iinj 0 vc dc 0 ac 0

.control
ac dec 40 10 10meg
let tv = -v(va) / v(vc)
set plot_v = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 10meg
let ti = i(vinj) / (1 - i(vinj))
let tv = {$plot_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_cross when t_db=0 fall=1
meas ac ph_cross find t_deg at=f_cross
meas ac g_1k find t_db at=1e3
meas ac g_10 find t_db at=10
let pm_deg = 180 + ph_cross
let f_cross_khz = f_cross / 1e3
let gain_1k_db = g_1k
let gain_10_db = g_10
echo "pm_deg = $&pm_deg"
echo "f_cross_khz = $&f_cross_khz"
echo "gain_1k_db = $&gain_1k_db"
echo "gain_10hz_db = $&gain_10_db"
rusage time
.endc
.end
