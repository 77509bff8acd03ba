* pin loads and source impedances of the whole circuit
rhost vdd ibias 100meg
rtest tsrc test 1k
cclk clk 0 50f
camp amp 0 1p
cref amp_ref 0 1p
c0 xg 0 2p
