picxo_slicer testbench
.param vdd=1.8
.param vxg=1.0
.param tin=1.5u

* xg source, mirror sink and clock load around one slicer
.subckt slicer_fixture vdd vss amp=0.08
vsig src vss sin({vxg} {amp} 16meg {tin} 0 0)
rsrc src xg 2k
cxg xg vss 2p
xdut xg clk ib_slc vdd vss picxo_slicer
cload clk vss 50f
xsink ib_slc gsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin gsink gsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
iref vss gsink pwl(0 0 1u 1u)
rref vss gsink 100meg
.ends slicer_fixture

* 80, 200 and 600 mV peak at xg, each on its own supply
vdd80 vdd80 0 pwl(0 0 1u {vdd})
vdd200 vdd200 0 pwl(0 0 1u {vdd})
vdd600 vdd600 0 pwl(0 0 1u {vdd})
x80 vdd80 0 slicer_fixture amp=0.08
x200 vdd200 0 slicer_fixture amp=0.2
x600 vdd600 0 slicer_fixture amp=0.6

.save v(vdd80) v(x80.clk) v(x200.clk) v(x600.clk) i(vdd80) i(vdd200) i(vdd600)
.control
tran 0.2n 6.4u 0 0.2n

let t0 = 4u
let t1 = 6u
let vsup = vdd80[length(vdd80)-1]
let vmid = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let nm = length(time)-1
let nm0 = length(time)-2
let step = time[1,$&nm] - time[0,$&nm0]
let win = (time ge t0) and (time lt t1)
let win1 = win[1,$&nm]

foreach amp 80 200 600
  * clk edges in the 32 periods from t0
  let hi = v(x{$amp}.clk) gt vmid
  let rise = hi[1,$&nm]*(1-hi[0,$&nm0])*win1
  let fall = (1-hi[1,$&nm])*hi[0,$&nm0]*win1
  let rises = mean(rise)*length(rise)/32
  let falls = mean(fall)*length(fall)/32
  echo "slc_rises_per_cycle_{$amp}mv = $&rises"
  echo "slc_falls_per_cycle_{$amp}mv = $&falls"

  * duty, supply current and edges over 32 whole cycles
  * The sentinels stay at -1 when a measure finds nothing, and the figures that
  * rest on them are then not printed.
  let first = -1
  let last = -1
  meas tran first when v(x{$amp}.clk)=$&vmid rise=1 from=$&t0
  meas tran last when v(x{$amp}.clk)=$&vmid rise=33 from=$&t0
  if last > 0
    let span = (time gt first) and (time le last)
    let inside = span[1,$&nm]
    let high = mean(hi[1,$&nm]*step*inside)*length(step)
    let duty = 100*high/(last - first)
    meas tran iavg avg i(vdd$amp) from=$&first to=$&last
    let idd = -1e6*iavg
    meas tran rise_start when v(x{$amp}.clk)=$&vlow rise=16 from=$&t0
    meas tran rise_end when v(x{$amp}.clk)=$&vhigh rise=1 from=$&rise_start
    meas tran fall_start when v(x{$amp}.clk)=$&vhigh fall=16 from=$&t0
    meas tran fall_end when v(x{$amp}.clk)=$&vlow fall=1 from=$&fall_start
    let rise_ns = 1e9*(rise_end - rise_start)
    let fall_ns = 1e9*(fall_end - fall_start)
    echo "slc_duty_{$amp}mv_pct = $&duty"
    echo "slc_idd_{$amp}mv_ua = $&idd"
    echo "slc_rise_{$amp}mv_ns = $&rise_ns"
    echo "slc_fall_{$amp}mv_ns = $&fall_ns"
  end
end
rusage time
.endc
.end
