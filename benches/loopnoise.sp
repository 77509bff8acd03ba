* loopnoise: core current noise at xd, 1 kHz, loop closed and loop opened for ac at vctl
.param vdd=1.8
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

.control
noise v(nsense) ihost lin 3 900 1100 1
setplot noise1
let closed = onoise_spectrum[1]
let closed_pa = 1e12 * closed
set closed = $&closed
echo "closed_pa_rthz = $&closed_pa"

* shares of the closed-loop noise power, 900 to 1100 Hz
setplot noise2
let total2 = onoise_total^2
let share_m1 = onoise_total.m.xosc.xm1.msky130_fd_pr__nfet_01v8^2 / total2
let rg2 = 0
let pair2 = onoise_total.m.xloop.xpa1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xloop.xpa2.msky130_fd_pr__pfet_01v8_lvt^2
let load2 = onoise_total.m.xloop.xna1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xloop.xna2.msky130_fd_pr__nfet_01v8_lvt^2
let iref2 = onoise_total.m.xloop.xpi0.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xloop.xpi1.msky130_fd_pr__pfet_01v8_lvt^2
foreach k 1 2 3 4 5 6 7 8 9 10
  let rg2 = rg2 + onoise_total_rn$k^2
end
let rs2 = onoise_total_r.xosc.xra1.rbody^2 + onoise_total_r.xosc.xra1.rhead^2 + onoise_total_r.xosc.xra2.rbody^2 + onoise_total_r.xosc.xra2.rhead^2 + onoise_total_r.xosc.xra3.rbody^2 + onoise_total_r.xosc.xra3.rhead^2 + onoise_total_r.xosc.xra4.rbody^2 + onoise_total_r.xosc.xra4.rhead^2 + onoise_total_r.xosc.xra5.rbody^2 + onoise_total_r.xosc.xra5.rhead^2 + onoise_total_r.xosc.xra6.rbody^2 + onoise_total_r.xosc.xra6.rhead^2
let rref2 = onoise_total_r.xosc.xra7.rbody^2 + onoise_total_r.xosc.xra7.rhead^2 + onoise_total_r.xosc.xra8.rbody^2 + onoise_total_r.xosc.xra8.rhead^2 + onoise_total_r.xosc.xra9.rbody^2 + onoise_total_r.xosc.xra9.rhead^2 + onoise_total_r.xosc.xra10.rbody^2 + onoise_total_r.xosc.xra10.rhead^2 + onoise_total_r.xosc.xra11.rbody^2 + onoise_total_r.xosc.xra11.rhead^2 + onoise_total_r.xosc.xra12.rbody^2 + onoise_total_r.xosc.xra12.rhead^2 + onoise_total_r.xosc.xra13.rbody^2 + onoise_total_r.xosc.xra13.rhead^2 + onoise_total_r.xosc.xra14.rbody^2 + onoise_total_r.xosc.xra14.rhead^2
let share_rg = rg2 / total2
let share_rs = rs2 / total2
let share_rref = rref2 / total2
let share_amp_pair = pair2 / total2
let share_amp_load = load2 / total2
let share_iref = iref2 / total2
echo "closed_share_m1 = $&share_m1"
echo "closed_share_rg = $&share_rg"
echo "closed_share_rs = $&share_rs"
echo "closed_share_rref = $&share_rref"
echo "closed_share_amp_pair = $&share_amp_pair"
echo "closed_share_amp_load = $&share_amp_load"
echo "closed_share_iref_mirror = $&share_iref"

alter lopen = 1e6
alter chold = 1e-3
noise v(nsense) ihost lin 3 900 1100 1
setplot noise3
let opened = onoise_spectrum[1]
let cut_db = 20 * log10(opened / $closed)
let opened_pa = 1e12 * opened
echo "cut_db = $&cut_db"
echo "opened_pa_rthz = $&opened_pa"
setplot noise4
let total2 = onoise_total^2
let share_m1 = onoise_total.m.xosc.xm1.msky130_fd_pr__nfet_01v8^2 / total2
let rg2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let rg2 = rg2 + onoise_total_rn$k^2
end
let rs2 = onoise_total_r.xosc.xra1.rbody^2 + onoise_total_r.xosc.xra1.rhead^2 + onoise_total_r.xosc.xra2.rbody^2 + onoise_total_r.xosc.xra2.rhead^2 + onoise_total_r.xosc.xra3.rbody^2 + onoise_total_r.xosc.xra3.rhead^2 + onoise_total_r.xosc.xra4.rbody^2 + onoise_total_r.xosc.xra4.rhead^2 + onoise_total_r.xosc.xra5.rbody^2 + onoise_total_r.xosc.xra5.rhead^2 + onoise_total_r.xosc.xra6.rbody^2 + onoise_total_r.xosc.xra6.rhead^2
let share_rg = rg2 / total2
let share_rs = rs2 / total2
echo "opened_share_m1 = $&share_m1"
echo "opened_share_rg = $&share_rg"
echo "opened_share_rs = $&share_rs"
rusage time
.endc
.end
