* PICXO bias loop: Iref mirror, reference filter with fast settle, error amplifier

.subckt picxo_bias_loop xs vref vctl iref ib_amp vdd vss

* Iref into Rref, 1:10 off the five mirror legs; long L so the mode change in
* drain voltage leaves the ratio alone, and no wider, so vref follows a test
* edge within a few us
xpi0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpi1 vref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=2 ad=14.5 as=29 pd=101.2 ps=202.3

* bias from ib_amp (1 uA)
xpb0 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* first-stage tail, 8 uA
xpb1 tail ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
* second-stage load, 6 uA: it slews vctl through Cc at power-up (0.1 V/us)
xpb2 vctl ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.9 as=13.9 pd=96.6 ps=96.6
* NMOS bias, 0.5 uA
xpb6 nb ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xnb0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter: pseudo-resistor and 50 pF
xpf1 fmid fmid vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpf2 fmid fmid vreff vreff sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcf vreff vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* fast-settle switch, gate at 0 V when open; its own p-well sits on vreff, so
* every leakage path of vreff ends on vref and the filter holds no dc error
xnsw vref settle vreff vreff sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window comparator: unbalanced when vref and vreff differ by more than about
* 0.4 n UT (15 mV at 27 C); the large areas keep its mismatch small, because a
* threshold near the slewing drop across the switch leaves the hold half set
xpb3 ctail ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpb4 cmpa ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpb5 cmpb ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpc1 da vref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpc2 db vreff ctail ctail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* LVT diodes keep the pair saturated down to vref = 0.23 V (ff_hot, test)
xnc1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnc2 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnc3 cmpa da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnc4 cmpb db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
* NAND: high while either side is pulled low
xpn1 unbal cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn2 unbal cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn1 unbal cmpa nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn2 nmid cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu1 unbalb unbal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnu1 unbalb unbal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold: the switch stays closed after balance, about 40 us by calculation, so
* under 1 mV remains
xph hold unbalb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 uA into 4 pF; w=0.42 at l=20 has no ss model bin and stalls the run
xnh hold nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xps1 settleb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns1 settleb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 settle settleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier, first stage: five-transistor OTA on a large-area LVT pair;
* every device of it refers its flicker straight to the input, hence the area
xpa1 n1 xs tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.6 ps=640.6
xpa2 o1 vreff tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.6 ps=640.6
* LVT at W/L 8 keeps n1 and o1 low, so the pair stays saturated at xs = 0.23 V
* (ff_hot, test)
xna1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=20 nf=2 ad=23.2 as=46.4 pd=161.2 ps=322.3
xna2 o1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=20 nf=2 ad=23.2 as=46.4 pd=161.2 ps=322.3

* second stage, output near either rail
xna7 vctl o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* compensation: integrator with its zero at 14 kHz, twice the Rg pole, and
* Rz setting the crossover near 70 kHz
* Rz in res_high_po: res_xhigh_po on this dc-floating node stalls the op
xrz o1 zc vss sky130_fd_pr__res_high_po w=0.35 l=214
xcc zc vctl sky130_fd_pr__cap_mim_m3_1 w=173 l=173
* est. Cc bottom plate, on vctl
cbc vctl vss 0.9p

* est. wire loads
cwt tail vss 20f
cwo o1 vss 10f
cwr vreff vss 20f
cwh hold vss 5f
.ends
