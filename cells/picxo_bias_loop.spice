* PICXO bias loop: Iref mirror, reference filter with fast settle, error amplifier

.subckt picxo_bias_loop xs vref vctl iref ib_amp vdd vss

* Iref into Rref, 1:10.5 off the five mirror legs; long L so the mode change in
* drain voltage leaves the ratio alone, and no wider, so vref follows a test
* edge within a few us. The diode is 9.5 um against ten 10 um output units: I0
* 5% up puts the extracted rneg 5% over its limit at ff_hot_low_supply.
xpi0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=20 ad=2.755 as=2.755 pd=19.6 ps=19.6
xpi1 vref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* bias from ib_amp (1 uA)
xpb0 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* first-stage tail, 8 uA
xpb1 tail ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* second-stage load, 6 uA: it slews vctl through Cc at power-up (0.1 V/us)
xpb2 vctl ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* NMOS bias, 0.5 uA; twice xnh's width, so the hold sink carries 0.05 uA
xpb6 nb ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnb0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference filter: pseudo-resistor and 50 pF in thirty units
xpf1 fmid fmid vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpf2 fmid fmid vreff vreff sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcf1 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf2 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf3 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf4 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf5 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf6 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf7 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf8 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf9 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf10 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf11 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf12 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf13 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf14 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf15 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf16 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf17 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf18 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf19 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf20 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf21 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf22 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf23 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf24 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf25 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf26 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf27 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf28 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf29 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcf30 vreff vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
* fast-settle switch, gate at 0 V when open; its own p-well sits on vreff, so
* every leakage path of vreff ends on vref and the filter holds no dc error
xnsw vref settle vreff vreff sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window comparator: unbalanced when vref and vreff differ by more than about
* 0.4 n UT (15 mV at 27 C); the large areas keep its mismatch small, because a
* threshold near the slewing drop across the switch leaves the hold half set
xpb3 ctail ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb4 cmpa ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=10 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpb5 cmpb ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=10 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpc1 da vref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpc2 db vreff ctail ctail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* LVT diodes keep the pair saturated down to vref = 0.23 V (ff_hot, test)
xnc1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc2 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc3 cmpa da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc4 cmpb db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* NAND: high while either side is pulled low
xpn1 unbal cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn2 unbal cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn1 unbal cmpa nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn2 nmid cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu1 unbalb unbal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnu1 unbalb unbal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold: the switch stays closed after balance, 63 to 105 us in the testhold and
* testmode runs, so under 1 mV remains
xph hold unbalb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.05 uA into 4 pF outlasts the loop's slew out of its power-up overshoot,
* 45 us after the ramp at ss_cold; w=0.42 at l=20 has no ss model bin and stalls
* the run
xnh hold nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xch2 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xch3 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xch4 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xps1 settleb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns1 settleb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 settle settleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier, first stage: five-transistor OTA on a large LVT pair. Its
* bulk sits on vdd: on the tail, its gate capacitance carried the tail
* current's noise into vreff. L = 1.5 keeps the capacitance it adds at xs
* small enough for rneg at ff_hot_low_supply; the area keeps its flicker low.
xpa1 n1 xs tail vdd sky130_fd_pr__pfet_01v8_lvt w=1280 l=1.5 nf=64 ad=185.6 as=191.4 pd=1298.56 ps=1339.14
xpa2 o1 vreff tail vdd sky130_fd_pr__pfet_01v8_lvt w=1280 l=1.5 nf=64 ad=185.6 as=191.4 pd=1298.56 ps=1339.14
* loads over 26 kohm of res_high_po each (gm R near 3 at tt): each load's
* noise is then about the resistor's 4kT/R. The 0.1 V drop, with LVT at
* W/L 128, leaves the pair 0.14 V or more across it with test high at the
* fast, hot, low-supply corners with either passive corner (testmode, 20
* samples, extracted core)
xna1 n1 n1 sa vss sky130_fd_pr__nfet_01v8_lvt w=256 l=2 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
xna2 o1 n1 sb vss sky130_fd_pr__nfet_01v8_lvt w=256 l=2 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
* two 27.5 um units each, interleaved in one array (the layout's order)
xrd1a sa ra vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrd1b ra vss vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrd2a sb rb vss sky130_fd_pr__res_high_po_0p69 l=27.5
xrd2b rb vss vss sky130_fd_pr__res_high_po_0p69 l=27.5

* second stage, output near either rail. Undegenerated, so its sink current
* grows steeply with o1 under a test edge or a kick (over 53 kohm it could not
* pull vctl down in test mode). W/L 8 at l = 4 holds o1 within 40 mV of n1 at
* every corner and mode, so neither side of the pair runs short of headroom
* (operating points, schematic, nominal devices)
xna7 vctl o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* compensation: integrator with its zero at 14 kHz, twice the Rg pole, and
* Rz setting the crossover, 89 to 102 kHz (loop bench, extracted core)
* Rz in res_high_po: res_xhigh_po on this dc-floating node stalls the op
xrz o1 zc vss sky130_fd_pr__res_high_po_0p35 l=214
xcc1 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc2 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc3 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc4 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc5 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc6 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc7 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc8 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc9 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc10 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc11 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc12 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc13 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc14 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc15 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc16 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc17 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc18 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc19 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc20 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc21 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc22 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc23 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc24 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc25 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc26 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc27 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc28 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc29 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc30 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc31 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc32 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc33 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc34 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc35 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcc36 zc vctl sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
.ends
