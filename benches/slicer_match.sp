picxo_slicer duty cycle at 200 mV, one mismatch sample a run
.param vdd=1.8
.param vxg=1.0

* The run starts from the slicer's operating point, its rest state, with the
* 200 mV sine on from the first instant; the power-up is slicer_rest's. Against a
* 1 us supply ramp with the sine from 1.5 us, read 2 us after the sine as here,
* the duty moved by 0.19, 0.34, 0.05 and 0.08 point at most at tt, ss_cold, ff_hot and
* ff_hot_low_supply (20 samples each, CI run of 223496c against the release run); read
* from 1 us instead, it moves by 0.07 point at most (tt, ss_cold, ff_hot_low_supply).
vsig src 0 sin({vxg} 0.2 16meg 0 0 0)
rsrc src xg 2k
cxg xg 0 2p
vdd vdd 0 {vdd}
xdut xg clk ib_slc vdd 0 picxo_slicer
cload clk 0 50f

* mirror leg sinking 1 uA
xsink ib_slc gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref 0 gsink 1u
rref 0 gsink 100meg

.save v(vdd) v(clk) v(xdut.mean) v(xdut.mean2) v(xdut.s1)
* clk's edges are interpolated by the post script, so a 0.5 ns step reads the duty
* within 0.1 point of a 0.2 ns one
.control
tran 0.2n 4.1u 0 0.5n
* the kit's xhigh poly can give a false operating point far outside the rails;
* the tee nodes must start inside them
let mean_0 = v(xdut.mean)[0]
let mean2_0 = v(xdut.mean2)[0]
let s1_0 = v(xdut.s1)[0]
let rail = v(vdd)[0]
if mean_0 < 0 or mean_0 > rail or mean2_0 < 0 or mean2_0 > rail or s1_0 < 0 or s1_0 > rail
  echo "slicer_match: operating point outside the rails: mean $&mean_0, mean2 $&mean2_0, s1 $&s1_0 V"
  quit 1
end
wrdata clk.txt v(clk)
rusage time
.endc
.end
