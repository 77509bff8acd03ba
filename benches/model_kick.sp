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
* 1 ns, so the gate starts near 0.5 V at tt instead of growing from a kick. The
* bias loop slews for about 5 us while the gate's mean falls to its oscillating
* level, and the bench fits the envelope's tail from 8 us.
istart xxtal.m2 xxtal.m1 pwl 0 {i_start} 1n 0

.save v(xg) i(vxd)
.control
tran 2n 20u 0 2n
wrdata kick_xg.txt v(xg)
wrdata kick_core.txt i(vxd)
rusage time
.endc
.end
