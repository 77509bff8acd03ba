* rneg_sweep: negative resistance at xg from 14 to 18 MHz, motional arm removed, C0 kept
.param vdd=1.8
.param ibias=1u
.include cells/picxo_core.spice
.include cells/picxo_top.spice
.include benches/pins.inc
xtop xg ibias test clk amp amp_ref vdd 0 picxo_top
vdd vdd 0 {vdd}
ihost vdd ibias {ibias}
vtest tsrc 0 0
iprobe 0 xg dc 0 ac 1

.control
ac lin 81 14e6 18e6
let rneg = -real(v(xg))
wrdata rneg_sweep.txt rneg
meas ac rneg_16m_ohm find rneg at=16e6
rusage time
.endc
.end
