* colpitts_divider: negative resistance of picxo_colpitts alone at 16 MHz, C0 kept
.param vdd=1.8
.csparam i_core=13.7u
xdut xg xs xd vctl vref vdd 0 picxo_colpitts
vdd vdd 0 {vdd}
vxd vdd xd 0
vctl vctl 0 1

* 10 uA into vref from a PMOS mirror
iset pref 0 10u
xpa pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb vref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C0 with the motional arm replaced by the probe
c0 xg 0 2p
iprobe 0 xg dc 0 ac 1

.control
* vctl for the target core current, read off a sweep
dc vctl 0.3 1.8 0.005
meas dc vctl_set find v(vctl) when i(vxd)=$&i_core rise=1
if vctl_set < 0.3 or vctl_set > 1.8
  echo "colpitts_divider: no vctl gives the core current"
  quit 1
end
set vctl_v = $&vctl_set
alter vctl dc = $vctl_v

* operating point there, checked because res_xhigh_po can settle falsely
op
let core_ua = 1e6 * i(vxd)
let xg_error = abs(v(xg) - $vctl_v)
if xg_error > 0.05 or abs(core_ua - 1e6 * i_core) > 0.1
  echo "colpitts_divider: operating point off target, core = $&core_ua uA"
  quit 1
end
echo "vctl_v = $vctl_v"
echo "core_ua = $&core_ua"
let xs_dc = v(xs)
let vref_dc = v(vref)
let drain_dc = v(xdut.drain)
echo "xs_v = $&xs_dc"
echo "vref_v = $&vref_dc"
echo "drain_v = $&drain_dc"
ac lin 1 16e6 16e6
let rneg_ohm = -real(v(xg))
echo "rneg_ohm = $&rneg_ohm"
rusage time
.endc
.end
