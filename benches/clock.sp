* clock: clk rising edges in 16 us, whole circuit, crystal at Q 50,000 near its amplitude
.param vdd=1.8
.param test_level=0
.include cells/picxo_core.spice
.include cells/picxo_top.spice
.include benches/pins.inc
.include benches/xtal_q50k.inc
vdd vdd 0 {vdd}
ihost vdd ibias 1u
vtest tsrc 0 {test_level * vdd}
xtop xg ibias test clk amp amp_ref vdd 0 picxo_top

.save v(clk) i(vdd)
.control
tran 2n 18u 0 2n
wrdata clk.txt v(clk)

* supply current over the last 8 us, ibias included
meas tran i_mean avg i(vdd) from=10u to=18u
let idd_ua = -1e6 * i_mean
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
