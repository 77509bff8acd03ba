* PICXO core: Colpitts stage and its bias loop, split at vctl

.subckt picxo_core xg xd iref ib_amp vdd vss
xosc xg xs xd vctl vref vdd vss picxo_colpitts
xloop xs vref vctl iref ib_amp vdd vss picxo_bias_loop
.ends
