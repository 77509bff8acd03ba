* model_slicer: slicer on its mirror leg, gate amplitude ramped from zero, for the model's threshold
.param vxg=1.0
.param ramp_start=1u
.param ramp_rate=10e3
vdd vdd 0 {vdd}
ihost vdd ibias 1u
rhost vdd ibias 100meg
vtest test 0 0
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
viref vdd iref 0
vamp vdd ib_amp 0
vdet vdd ib_det 0
xslc xg clk ib_slc vdd 0 picxo_slicer
cclk clk 0 50f

* The slicer starts from its operating point at rest, and 16 MHz at xg rises
* by 10 mV/us from 1 us, through the slicer bench's source impedance. The run
* ends at 80 mV, which leaves 3 us of steady clock for a threshold of 50 mV.
bsig src 0 v = {vxg} + {ramp_rate} * max(time - {ramp_start}, 0) * sin(2 * pi * 16e6 * time)
rsrc src xg 2k
cxg xg 0 2p

.save v(xg) v(clk)
.control
tran 1n 9u 0 1n
wrdata slicer_clk.txt v(clk)
wrdata slicer_xg.txt v(xg)
rusage time
.endc
.end
