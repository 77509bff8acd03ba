* loop_curve: bias-loop gain and phase, broken at vctl, Middlebrook double injection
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
ac dec 20 10 10meg
let tv = -v(va) / v(vc)
set plot_v = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 10 10meg
let ti = i(vinj) / (1 - i(vinj))
let tv = {$plot_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
wrdata loop_curve.txt t_db t_deg
meas ac f_cross when t_db=0 fall=1
meas ac ph_cross find t_deg at=f_cross
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"
rusage time
.endc
.end
