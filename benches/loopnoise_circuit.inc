* loop opened or closed at vctl, with the noisy twins of the Rg segments
.include benches/pins.inc
vdd vdd 0 {vdd}
vxd vdd xd 0
ihost vdd ibias dc 1u ac 1
vtest tsrc 0 0
xosc xg xs xd vc vref vdd 0 picxo_colpitts
xloop xs vref va iref ib_amp vdd 0 picxo_bias_loop
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg amp amp_ref ib_det vdd 0 picxo_detector
xslc xg clk ib_slc vdd 0 picxo_slicer
* closed: lopen and chold are negligible; opened: lopen passes dc only and
* chold holds vctl for ac
lopen va vc 1p
chold vc 0 1e-21
hsense nsense 0 vxd 1

* res_xhigh_po bodies make no noise in .noise, so each Rg segment gets a noisy
* twin of its body value whose short-circuit current is copied across it; the
* body length (147 um) must follow the segments of picxo_colpitts
.param rg_body = {sw_sky130_fd_pr__res_xhigh_po_rs * (147 - 0.0592) / (0.35 - 0.056 + 2 * sw_polycd)}
rn1 n1 0 {rg_body}
vn1 n1 0 0
fn1 vc xosc.rg1 vn1 1
rn2 n2 0 {rg_body}
vn2 n2 0 0
fn2 xosc.rg1 xosc.rg2 vn2 1
rn3 n3 0 {rg_body}
vn3 n3 0 0
fn3 xosc.rg2 xosc.rg3 vn3 1
rn4 n4 0 {rg_body}
vn4 n4 0 0
fn4 xosc.rg3 xosc.rg4 vn4 1
rn5 n5 0 {rg_body}
vn5 n5 0 0
fn5 xosc.rg4 xosc.rg5 vn5 1
rn6 n6 0 {rg_body}
vn6 n6 0 0
fn6 xosc.rg5 xosc.rg6 vn6 1
rn7 n7 0 {rg_body}
vn7 n7 0 0
fn7 xosc.rg6 xosc.rg7 vn7 1
rn8 n8 0 {rg_body}
vn8 n8 0 0
fn8 xosc.rg7 xosc.rg8 vn8 1
rn9 n9 0 {rg_body}
vn9 n9 0 0
fn9 xosc.rg8 xosc.rg9 vn9 1
rn10 n10 0 {rg_body}
vn10 n10 0 0
fn10 xosc.rg9 xg vn10 1

