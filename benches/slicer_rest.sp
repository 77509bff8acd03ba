picxo_slicer at rest: start-up with no input, and its load on xg at 16 MHz
.param vdd=1.8
.param vxg=1.0

* xg held at its dc level through a large resistor, with C0 there
vhold hold 0 {vxg}
rhold hold xg 100meg
cxg xg 0 2p
iprobe 0 xg dc 0 ac 1
vdd vdd 0 pwl(0 0 1u {vdd})
xdut xg clk ib_slc vdd 0 picxo_slicer
cload clk 0 50f

* mirror leg sinking 1 uA
xsink ib_slc gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref 0 gsink pwl(0 0 1u 1u)
rref 0 gsink 100meg

.save v(vdd) v(xg) v(xdut.s1) v(xdut.s2) v(clk) i(vdd)
.control
tran 5n 20u 0 5n

* rest state, 16 to 20 us
* idd_rest_ua is the slicer's own current from vdd, its 1 uA bias leg included.
let vsup = v(vdd)[length(v(vdd))-1]
let vmid = vsup/2
meas tran s1_top max v(xdut.s1) from=16u to=20u
meas tran s1_bottom min v(xdut.s1) from=16u to=20u
meas tran s1_level avg v(xdut.s1) from=16u to=20u
meas tran s2_level avg v(xdut.s2) from=16u to=20u
meas tran clk_level avg v(clk) from=16u to=20u
meas tran irest avg i(vdd) from=16u to=20u
let s1_ripple_mv = 1e3*(s1_top - s1_bottom)
let s1_dc_v = s1_level
let s2_rest_v = s2_level
let clk_rest_v = clk_level
let idd_rest_ua = -1e6*irest
echo "s1_dc_v = $&s1_dc_v"
echo "s2_rest_v = $&s2_rest_v"
echo "clk_rest_v = $&clk_rest_v"
echo "s1_ripple_mv = $&s1_ripple_mv"
echo "idd_rest_ua = $&idd_rest_ua"

* clk edges in the window
let nm = length(time)-1
let nm0 = length(time)-2
let win = (time ge 16u) and (time le 20u)
let hi = v(clk) gt vmid
let change = (hi[1,$&nm] - hi[0,$&nm0])*win[1,$&nm]
let clk_edges_rest = mean(change*change)*length(change)
echo "clk_edges_rest = $&clk_edges_rest"

* admittance at xg, 16 MHz, on the steady supply
alter @vdd[pwl] = [ 0 $&vsup 1u $&vsup ]
alter @iref[pwl] = [ 0 1u 1u 1u ]
op
let op_s1_v = v(xdut.s1)
echo "op_s1_v = $&op_s1_v"
ac lin 1 16meg 16meg
let y = 1/v(xg) - 2*pi*16meg*2p*j(1) - 1e-8
let g_xg_us = 1e6*real(y)
let c_xg_ff = 1e15*imag(y)/(2*pi*16meg)
echo "g_xg_us = $&g_xg_us"
echo "c_xg_ff = $&c_xg_ff"
rusage time
.endc
.end
