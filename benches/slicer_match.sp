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
.control
tran 0.2n 5.8u 0 0.2n

* 32 whole cycles from the first rising edge after 3.5 us
let vsup = v(vdd)[length(v(vdd))-1]
let vmid = vsup/2
let first = -1
let last = -1
meas tran first when v(clk)=$&vmid rise=1 from=3.5u
meas tran last when v(clk)=$&vmid rise=33 from=3.5u
if last > 0
  let nm = length(time)-1
  let nm0 = length(time)-2
  let step = time[1,$&nm] - time[0,$&nm0]
  let span = (time gt first) and (time le last)
  let hi = v(clk) gt vmid
  let high = mean(hi[1,$&nm]*step*span[1,$&nm])*length(step)
  let duty_200_pct = 100*high/(last - first)
  echo "duty_200_pct = $&duty_200_pct"
end
rusage time
.endc
.end
