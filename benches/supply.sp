* supply: mean vdd current plus ibias over whole clk cycles, oscillating, clk into 50 fF
.param vdd=1.8
.include cells/picxo_core.spice
.include cells/picxo_top.spice
.include benches/pins.inc
.include benches/xtal_q50k.inc
vdd vdd 0 {vdd}
ihost vdd ibias 1u
vtest tsrc 0 0
xtop xg ibias test clk amp amp_ref vdd 0 picxo_top

.save v(clk) v(vdd) i(vdd)
.control
tran 2n 22u 0 2n
let half = v(vdd)[0] / 2
set half = $&half
* 128 whole cycles from 12.5 us, after the loop has taken up the oscillation
meas tran t_first when v(clk)=$half rise=200
meas tran t_last when v(clk)=$half rise=328
set t_first = $&t_first
set t_last = $&t_last
meas tran i_mean avg i(vdd) from=$t_first to=$t_last
let idd_ua = -1e6 * i_mean
let window_us = 1e6 * (t_last - t_first)
echo "idd_ua = $&idd_ua"
echo "window_us = $&window_us"
rusage time
.endc
.end
