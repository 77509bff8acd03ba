* PICXO bias mirror: 1 uA in, NMOS sinks out, iref cut to 2/5 in test mode
.subckt picxo_mirror ibias test iref ib_amp ib_det ib_slc vdd vss

* Every sink is built from one unit nfet of w=1 l=20 carrying 0.2 uA. The
* size keeps the Vt mismatch near 1 mV with Vdsat under 0.21 V, and l=20 is
* the longest length of its model bin.

* input diode, 5 units for 1.0 uA
xdiode1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xdiode2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test inverters, both polarities for the transmission gates
* L=1 keeps the supply leakage well under 1 nA at ff and 85 C. The load is
* only the switch gates of three legs.
xinvn1 test_n test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low leakage
xinvp1 test_n test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low leakage
xinvn2 test_p test_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 test_p test_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtestn test_n vss 2f $ est. wire
cwtestp test_p vss 2f $ est. wire

* iref legs, switched at the gate
* Every leg has the same transmission gate from ibias and the same pulldown,
* and legs 1 and 2 have theirs tied on. We switch the gate rather than the
* drain because no dc current flows in the switch, so its resistance and
* mismatch stay out of the leg current and the 0.3 V compliance. An off leg
* is then an l=20 nfet at Vgs = 0, which leaks under 1 pA at ff and 85 C.
xlegpn1 ibias vdd gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no dc current, min width
xlegpp1 ibias vss gate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no dc current, min width
xlegpd1 gate1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only discharges the gate
xleg1 iref gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.2 uA
cwgate1 gate1 vss 2f $ est. wire

xlegpn2 ibias vdd gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpp2 ibias vss gate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpd2 gate2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleg2 iref gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwgate2 gate2 vss 2f $ est. wire

xlegpn3 ibias test_n gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpp3 ibias test_p gate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpd3 gate3 test_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleg3 iref gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwgate3 gate3 vss 2f $ est. wire

xlegpn4 ibias test_n gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpp4 ibias test_p gate4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpd4 gate4 test_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleg4 iref gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwgate4 gate4 vss 2f $ est. wire

xlegpn5 ibias test_n gate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpp5 ibias test_p gate5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlegpd5 gate5 test_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleg5 iref gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwgate5 gate5 vss 2f $ est. wire

* amplifier sink, 5 units for 1.0 uA
xamp1 ib_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xamp2 ib_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp3 ib_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp4 ib_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp5 ib_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector sink, 2.5 units for 0.5 uA
* The half unit is two units in series, which acts as one w=1 l=40 device
* and stays on the same model bin as the rest.
xdet1 ib_det ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xdet2 ib_det ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet3 ib_det ibias det_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, upper half of the stack
xdet4 det_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwdet det_mid vss 1f $ est. wire

* slicer sink, 5 units for 1.0 uA
xslc1 ib_slc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xslc2 ib_slc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslc3 ib_slc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslc4 ib_slc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslc5 ib_slc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line runs past 24 units
cwibias ibias vss 20f $ est. wire
.ends
