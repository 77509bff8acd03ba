* startup: 1 us supply ramp with ibias rising with it, crystal at Q 1,000, no kick
.param vdd=1.8
.param ibias_delay=0
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/xtal_q1k.inc
vdd vdd 0 pwl 0 0 1u {vdd}
vxd vdd xd 0
ihost vdd ibias pwl 0 0 {ibias_delay + 1n} 0 {ibias_delay + 1u} 1u
vtest tsrc 0 0
xcore xg xd iref ib_amp vdd 0 picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer
xxtal xg 0 xtal_q1k

.save v(xslc.s2) i(vxd)
* The clock settles 30 to 36 us after the ramp; 55 us leaves about 300 steady periods,
* and cut at 55 us the s2 record of a 70 us run gave the same start-up time at every
* corner (extracted core with merged fingers). A late ibias moves the run and its
* current readings out by the delay, which vdelay carries into the control block.
vdelay delay 0 {ibias_delay}
.save v(delay)
.tran 2n {55u + ibias_delay} 0 2n uic
.control
run
let late = v(delay)[0]
let t29 = 29u + late
let t31 = 31u + late
let t45 = 45u + late
let t55 = 55u + late
meas tran i0_30 avg i(vxd) from=$&t29 to=$&t31
meas tran i0_end avg i(vxd) from=$&t45 to=$&t55
let i0_30us_ua = 1e6 * i0_30
let i0_end_ua = 1e6 * i0_end
let ibias_delay_us = 1e6 * late
echo "ibias_delay_us = $&ibias_delay_us"
echo "i0_30us_ua = $&i0_30us_ua"
echo "i0_end_ua = $&i0_end_ua"
* periods are read at s2, the slicer node that drives clk: its slow edges are
* resolved by the 2 ns step, while clk's sub-ns edges fall between time points
wrdata s2.txt v(xslc.s2)
rusage time
.endc
.end
