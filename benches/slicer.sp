picxo_slicer testbench
.param vdd=1.8
.param vxg=1.0
.param tin=1.5u

* xg source, mirror sink and clock load around one slicer
.subckt slicer_fixture vdd vss amp=0.08
vsig src vss sin({vxg} {amp} 16meg {tin} 0 0) ac 1
rsrc src xg 2k
cxg xg vss 2p
xdut xg clk ib_slc vdd vss picxo_slicer
cload clk vss 50f
xsink ib_slc gsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin gsink gsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref vss gsink pwl(0 0 1u 1u)
rref vss gsink 100meg
.ends slicer_fixture

* 80 mV, 500 mV and no input, each on its own supply
vdd80 vdd80 0 pwl(0 0 1u {vdd})
vdd500 vdd500 0 pwl(0 0 1u {vdd})
vdd0 vdd0 0 pwl(0 0 1u {vdd})
xa vdd80 0 slicer_fixture amp=0.08
xb vdd500 0 slicer_fixture amp=0.5
xz vdd0 0 slicer_fixture amp=0

.control
tran 0.2n 5.6u 0 0.4n

let t0 = 3.5u
let t1 = 5.5u
let vsup = vdd80[length(vdd80)-1]
let vmid = vsup/2
let nm = length(time)-1
let nm0 = length(time)-2
let win = (time ge t0) and (time le t1)
let win1 = win[1,$&nm]

* clk edges in the 2 us window
let hi = v(xa.clk) gt vmid
let rise = hi[1,$&nm]*(1-hi[0,$&nm0])*win1
let fall = (1-hi[1,$&nm])*hi[0,$&nm0]*win1
let edges_80 = mean(rise)*length(rise)
let falls_80 = mean(fall)*length(fall)
let hi = v(xb.clk) gt vmid
let rise = hi[1,$&nm]*(1-hi[0,$&nm0])*win1
let fall = (1-hi[1,$&nm])*hi[0,$&nm0]*win1
let edges_500 = mean(rise)*length(rise)
let falls_500 = mean(fall)*length(fall)
let hi = v(xz.clk) gt vmid
let rise = hi[1,$&nm]*(1-hi[0,$&nm0])*win1
let fall = (1-hi[1,$&nm])*hi[0,$&nm0]*win1
let edges_0 = mean(rise)*length(rise) + mean(fall)*length(fall)
echo "slc_edges_80mv = $&edges_80"
echo "slc_falls_80mv = $&falls_80"
echo "slc_edges_500mv = $&edges_500"
echo "slc_falls_500mv = $&falls_500"
echo "slc_edges_0mv = $&edges_0"

* self-bias with no input, end of window
meas tran bias_in find v(xz.xdut.in) at=5.5u
meas tran bias_s1 find v(xz.xdut.s1) at=5.5u
meas tran iquiet avg i(vdd0) from=3.5u to=5.5u
let idd_quiet = -1e6*iquiet
echo "slc_bias_in_v = $&bias_in"
echo "slc_bias_s1_v = $&bias_s1"
echo "slc_idd_quiet_ua = $&idd_quiet"

* 32 whole cycles from the first rising edge after t0
* The sentinels stay at -1 when a measure finds nothing, and the figures
* that rest on them are then not printed.
let ta1 = -1
let ta33 = -1
let tb1 = -1
let tb33 = -1
meas tran ta1 when v(xa.clk)=$&vmid rise=1 from=3.5u
meas tran ta33 when v(xa.clk)=$&vmid rise=33 from=3.5u
meas tran tb1 when v(xb.clk)=$&vmid rise=1 from=3.5u
meas tran tb33 when v(xb.clk)=$&vmid rise=33 from=3.5u

if ta33 > 0
  meas tran clka avg v(xa.clk) from=$&ta1 to=$&ta33
  meas tran idda avg i(vdd80) from=$&ta1 to=$&ta33
  let duty_80 = 100*clka/vsup
  let idd_80 = -1e6*idda
  echo "slc_duty_80mv_pct = $&duty_80"
  echo "slc_idd_80mv_ua = $&idd_80"
end
if tb33 > 0
  meas tran clkb avg v(xb.clk) from=$&tb1 to=$&tb33
  meas tran iddb avg i(vdd500) from=$&tb1 to=$&tb33
  let duty_500 = 100*clkb/vsup
  let idd_500 = -1e6*iddb
  echo "slc_duty_500mv_pct = $&duty_500"
  echo "slc_idd_ua = $&idd_500"
end

* small-signal load on xg at 16 MHz, from the no-input copy on a steady supply
alter @vdd0[pwl] = [ 0 $&vsup 1u $&vsup ]
alter @i.xz.iref[pwl] = [ 0 1u 1u 1u ]
op
let op_in = v(xz.xdut.in)
echo "slc_op_in_v = $&op_in"
ac lin 1 16meg 16meg
let islc = (v(xz.src)-v(xz.xg))/2k - 2*pi*16meg*2p*j(1)*v(xz.xg)
let yslc = islc/v(xz.xg)
let cxg_ff = 1e15*imag(yslc)/(2*pi*16meg)
let rxg_kohm = 1e-3/real(yslc)
echo "slc_cxg_ff = $&cxg_ff"
echo "slc_rxg_kohm = $&rxg_kohm"
.endc
.end
