* picxo_slicer: self-biased clock slicer on the crystal gate node
.subckt picxo_slicer xg clk ib_slc vdd vss

* bias
xpd ib_slc ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so ib_slc stays above 0.3 V at ss_cold
xpn nb ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy feeding the NMOS diode
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA, low Vdsat in the starvers

* input coupling
* The bottom plate (c1, met3) is placed on xg, where 2 pF already sits, so its
* substrate capacitance does not divide the signal at the inverter input.
xcc in xg sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 54 fF, keeps the series load on xg near 10 fF
cbp xg vss 8f $ est. bottom plate to substrate, 0.15 of the plate

* self-biased inverter, starved to 2 uA on both sides
xps1a sp1 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 1 uA copies of xpd
xps1b sp1 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 s1 in sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the input cap low
xn1 s1 in sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long so the dead band between starvers shrinks at ff_hot
xns1a sn1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two 1 uA copies of xnd
xns1b sn1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cin in vss 2f $ est. wire
cs1 s1 vss 2f $ est. wire

* feedback resistor, about 3 Mohm
* Kept short on purpose. A 10 Mohm line of xhigh_po carries about 190 fF of
* its own distributed capacitance and made the loop ring at 1.7 MHz.
xr1 s1 r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ narrowest width, least capacitance per ohm
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
xr3 r2 in vss sky130_fd_pr__res_xhigh_po w=0.35 l=135

* gain stage, a replica of the first stage
* Same devices and current, so its threshold matches the dc level of s1 and
* the duty cycle stays near 50% at small inputs.
xps2a sp2 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xps1a
xps2b sp2 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 s2 s1 sp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xp1
xn2 s2 s1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica of xn1
xns2a sn2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xns1a
xns2b sn2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cs2 s2 vss 2f $ est. wire

* output inverter
xpo clk s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up raises the trip to center the duty on the slow s2 edges
xno clk s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 50 fF in under 1 ns
cclk clk vss 3f $ est. wire to the pin
.ends picxo_slicer
