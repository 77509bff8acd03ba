* testmode: core current at xd in normal and test mode, one mismatch sample
.param vdd=1.8
.param mc_mm_switch=1
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/test_edge.inc
.end
