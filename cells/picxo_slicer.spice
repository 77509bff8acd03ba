* picxo_slicer: self-biased clock slicer on the crystal gate node
.subckt picxo_slicer xg clk ib_slc vdd vss

* bias
xpd ib_slc ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn nb ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Both bias lines are held by a plate, because the output stage kicks them on
* every clk edge and the starved stages would follow.
xcib ib_slc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input coupling
xcc in xg sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, about half of xg reaches in
cbp xg vss 4.8f $ est. bottom plate of xcc
cin in vss 2f $ est. wire

* first stage, starved to 1 uA on both sides
* The starvers' rails are held by plates, so at 16 MHz the stage has the gm of
* both devices and its output current turns round at the mean of in.
xps1 sp1 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 s1 in sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so the stage fits in 1.6 V at ss_cold
xn1 s1 in sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1 sn1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp1 sp1 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn1 sn1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Left to the starvers' output resistance, the common level of the two rails
* took tens of us to settle. A 1 Mohm leg beside each starver sets it within a
* us.
xrsp sp1 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrsn sn1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
cs1 s1 vss 2f $ est. wire

* first tee: in to mean 1.5 Mohm, mean to s1 100 kohm
* The plate at mean grounds the tee at 16 MHz, so in sees only the long arm and
* no Miller feedback. Across the short arm s1 follows the stage's current.
xra1 in ra1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=52
xra2 ra1 ra2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=52
xra3 ra2 ra3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=52
xra4 ra3 ra4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=52
xra5 ra4 mean vss sky130_fd_pr__res_xhigh_po w=0.35 l=52
xcm mean vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb mean s1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5

* second stage, a copy of the first coupled from s1
* Being the same inverting stage, it undoes the first one's duty error at
* large inputs (about 3% at 200 mV).
xcc2 in2 s1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cbp2 s1 vss 7.5f $ est. bottom plate of xcc2
cin2 in2 vss 2f $ est. wire
xps2 sp2 ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 square in2 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 square in2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 sn2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp2 sp2 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn2 sn2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrsp2 sp2 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrsn2 sn2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
csq square vss 2f $ est. wire

* second tee: in2 to mean2 1 Mohm, mean2 to square 100 kohm
xrc1 in2 rc1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58
xrc2 rc1 rc2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58
xrc3 rc2 mean2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=58
xcm2 mean2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrd mean2 square vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5

* comparator, square against mean2, 2 uA tail
* The mean2 side is three times as wide as the square side, so s2 goes high only
* once square is about 40 mV (n UT ln 3) above its own mean. That parks s2 and
* clk low with no input, several sigma clear of the comparator's mismatch. The
* wide side sits on the mean2 plate to keep square's load small, and both sides
* are built from one unit so that the ratio holds. Loads and mirrors at 1/1, as
* their mismatch sets s2's rise against its fall.
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna1 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna3 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna4 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna5 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna6 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna7 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna8 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna9 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna10 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna11 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna12 sense mean2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 refer square tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 refer square tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 refer square tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 refer square tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb refer refer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1 flip sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 flip sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 s2 refer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 s2 refer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf flip flip vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf2 s2 flip vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs2 s2 vss 1f $ est. wire

* buffer, so that s2 drives one small gate and its edges stay fast
* Driving the output pair directly, s2's slow edges met that pair's threshold
* mismatch: duty 41.9% at 200 mV in one ss_cold sample, 50.9% with the buffer.
xpbf s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbf s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cs2b2 s2b vss 1f $ est. wire

* output inverter on rails limited to 4 uA
* Each clk edge is taken from the rail plates, which the limiters refill
* between edges.
xpso rail_p ib_slc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcrp rail_p vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xpo clk s2b rail_p vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ hvt, kept from the unbuffered cut
xno clk s2b rail_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrn rail_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xnso rail_n nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
cclk clk vss 3f $ est. wire to the pin

* bottom plates on vdd
* Plates with c1 on vss need no estimate. Those on vdd (xcib, xcsp1, xcsp2,
* xcrp) come to about 330 fF, 0.15 of their 2.2 pF. The poly strips need none,
* because the kit's resistor model puts their capacitance at both ends.
cvdd vdd vss 330f
.ends picxo_slicer
