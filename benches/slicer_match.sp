picxo_slicer duty cycle at 200 mV, one mismatch sample a run
.param vdd=1.8
.param vxg=1.0

vsig src 0 sin({vxg} 0.2 16meg 1.5u 0 0)
rsrc src xg 2k
cxg xg 0 2p
vdd vdd 0 pwl(0 0 1u {vdd})
xdut xg clk ib_slc vdd 0 picxo_slicer
cload clk 0 50f

* mirror leg sinking 1 uA
xsink ib_slc gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref 0 gsink pwl(0 0 1u 1u)
rref 0 gsink 100meg

.save v(vdd) v(clk)
* clk's edges are interpolated by the post script, so a 0.5 ns step reads the duty
* within 0.1 point of a 0.2 ns one
.control
tran 0.2n 5.6u 0 0.5n
wrdata clk.txt v(clk)
rusage time
.endc
.end
