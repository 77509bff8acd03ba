* testhold: filter residual and fast-settle switch after a test edge, nominal devices
.param vdd=1.8
.include cells/picxo_core.spice
.include benches/pins.inc
.include benches/test_edge.inc
.end
