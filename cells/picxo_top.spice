* PICXO top level

.subckt picxo_top xg ibias test clk amp amp_ref vdd vss
xcore xg vdd iref ib_amp vdd vss picxo_core
xbias ibias test iref ib_amp ib_det ib_slc vdd vss picxo_mirror
xdet xg amp amp_ref ib_det vdd vss picxo_detector
xslc xg clk ib_slc vdd vss picxo_slicer
.ends
