* PICXO amplitude detector: ac-coupled peak follower read against a replica follower

.subckt picxo_detector xg amp amp_ref ib_det vdd vss

* bias input and pmos mirror
xp_diode ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ; long for mirror match at 0.5 uA
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_bias gate_bias ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ; copy of xp_diode, 0.5 uA
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bias stack
* xn_lift is a copy of the followers at their own current, so amp_ref sits one sink
* gate voltage above vss at every corner and the sinks keep their headroom.
xn_lift gate_bias gate_bias sink_gate sink_gate sky130_fd_pr__nfet_01v8 w=4 l=1 ; same as followers
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; same as sinks
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_bias gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, takes the ac current of xr_peak
c_bias_wire gate_bias vss 3f ; est. wire
c_sink_wire sink_gate vss 2f ; est. wire

* input coupling
xc_couple peak_gate xg sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; about 60 fF, gate swing near 0.66 of xg
c_couple_plate xg vss 9f ; est. bottom plate, 0.15 of xc_couple

* peak gate bias, 1.4 Mohm in four strips
* The kit's resistor model puts each strip's capacitance to the substrate at its two
* ends. It sets the loss seen at xg, and a longer chain does not help.
xr_peak1 peak_gate peak_tap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; narrowest, least fF per ohm
xr_peak2 peak_tap1 peak_tap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xr_peak3 peak_tap2 peak_tap3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xr_peak4 peak_tap3 gate_bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
c_peak_gate peak_gate vss 2f ; est. wire

* replica gate, built as the peak gate with its coupling plate on vss
xc_replica replica_gate vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; same as xc_couple
xr_replica1 replica_gate replica_tap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; same as xr_peak
xr_replica2 replica_tap1 replica_tap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xr_replica3 replica_tap2 replica_tap3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xr_replica4 replica_tap3 gate_bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
c_replica_gate replica_gate vss 2f ; est. wire

* followers
* Each follower sits in its own p-well on deep n-well with the bulk on its source.
* With the bulk on vss the body effect would take a large part of the reading.
xn_peak vdd peak_gate amp amp sky130_fd_pr__nfet_01v8 w=4 l=1 ; near weak inversion at 0.5 uA
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_replica vdd replica_gate amp_ref amp_ref sky130_fd_pr__nfet_01v8 w=4 l=1 ; same as xn_peak
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, 0.5 uA each
xn_sink_peak amp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; mirror of xn_ref
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_sink_replica amp_ref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; mirror of xn_ref
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitors
xc_hold_peak amp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF, 7 mV ripple with the 1 pF pin load
xc_hold_replica amp_ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; same as xc_hold_peak

.ends picxo_detector
