* PICXO Colpitts core: M1, feedback divider, gate resistor line, sense array

.subckt picxo_colpitts xg xs xd vctl vref vdd vss

* M1 in its own p-well, bulk on source; W/L 800 keeps IC near 0.05 at 13 uA, 85 C
xm1 drain xg xs xs sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* drain drop of about 0.3 V, so a test edge that swings the gate below ground
* leaves M1's gate-drain voltage inside its rating; LVT in its own p-well
xmd xd xd drain drain sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=89 ps=89
* 20 pF bypass in twelve units; 5 pF cost 23 ohm of rneg at ff_hot
xcd1 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd2 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd3 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd4 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd5 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd6 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd7 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd8 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd9 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd10 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd11 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd12 drain vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* feedback divider; C1 is 0.8 pF plus M1 (0.2 pF), and C2 is 2.2 pF plus the
* error amplifier's input pair (3.4 pF at 16 MHz), so r = 1.18
xc1 xg xs sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2a xs vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xc2b xs vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* Rg: ten 1 Mohm segments of res_xhigh_po; the kit's model puts each segment's
* capacitance to the substrate at its two ends
xrg1 vctl rg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg2 rg1 rg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg3 rg2 rg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg4 rg3 rg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg5 rg4 rg5 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg6 rg5 rg6 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg7 rg6 rg7 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg8 rg7 rg8 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg9 rg8 rg9 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrg10 rg9 xg vss sky130_fd_pr__res_xhigh_po_0p35 l=147

* start-up path: the LVT diodes conduct only while vctl and rg8 differ by a
* threshold, so the gate charges through 2 Mohm at power-up and at test edges,
* and they pass no current once the loop has settled
xns1 vctl vctl rg8 rg8 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 rg8 rg8 vctl vctl sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense array: 14 units of 7.8 kohm, Rs = 6 units, Rref = 8 units, I0 = 4/3 Iref
xra1 xs rs1 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra3 rs2 rs3 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra4 rs3 rs4 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra5 rs4 rs5 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra6 rs5 vss vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra7 vref rf1 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra8 rf1 rf2 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra9 rf2 rf3 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra10 rf3 rf4 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra11 rf4 rf5 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra12 rf5 rf6 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra13 rf6 rf7 vss sky130_fd_pr__res_high_po_1p41 l=32.6
xra14 rf7 vss vss sky130_fd_pr__res_high_po_1p41 l=32.6
.ends
