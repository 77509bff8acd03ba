* loopnoise_shares: closed- and opened-loop core current noise at 1 kHz, with each contributor's share (schematic only)
.param vdd=1.8
.include benches/loopnoise_circuit.inc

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
let degen2 = onoise_total_r.xloop.xrd1a.x0.rbody^2 + onoise_total_r.xloop.xrd1a.x0.rhead^2 + onoise_total_r.xloop.xrd1b.x0.rbody^2 + onoise_total_r.xloop.xrd1b.x0.rhead^2 + onoise_total_r.xloop.xrd2a.x0.rbody^2 + onoise_total_r.xloop.xrd2a.x0.rhead^2 + onoise_total_r.xloop.xrd2b.x0.rbody^2 + onoise_total_r.xloop.xrd2b.x0.rhead^2
let stage2 = onoise_total.m.xloop.xna7.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xloop.xpb2.msky130_fd_pr__pfet_01v8_lvt^2
let tail2 = onoise_total.m.xloop.xpb1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xloop.xpb0.msky130_fd_pr__pfet_01v8_lvt^2
let rz2 = onoise_total_r.xloop.xrz.x0.rbody^2 + onoise_total_r.xloop.xrz.x0.rhead^2
foreach k 1 2 3 4 5 6 7 8 9 10
  let rg2 = rg2 + onoise_total_rn$k^2
end
let rs2 = onoise_total_r.xosc.xra1.x0.rbody^2 + onoise_total_r.xosc.xra1.x0.rhead^2 + onoise_total_r.xosc.xra2.x0.rbody^2 + onoise_total_r.xosc.xra2.x0.rhead^2 + onoise_total_r.xosc.xra3.x0.rbody^2 + onoise_total_r.xosc.xra3.x0.rhead^2 + onoise_total_r.xosc.xra4.x0.rbody^2 + onoise_total_r.xosc.xra4.x0.rhead^2 + onoise_total_r.xosc.xra5.x0.rbody^2 + onoise_total_r.xosc.xra5.x0.rhead^2 + onoise_total_r.xosc.xra6.x0.rbody^2 + onoise_total_r.xosc.xra6.x0.rhead^2
let rref2 = onoise_total_r.xosc.xra7.x0.rbody^2 + onoise_total_r.xosc.xra7.x0.rhead^2 + onoise_total_r.xosc.xra8.x0.rbody^2 + onoise_total_r.xosc.xra8.x0.rhead^2 + onoise_total_r.xosc.xra9.x0.rbody^2 + onoise_total_r.xosc.xra9.x0.rhead^2 + onoise_total_r.xosc.xra10.x0.rbody^2 + onoise_total_r.xosc.xra10.x0.rhead^2 + onoise_total_r.xosc.xra11.x0.rbody^2 + onoise_total_r.xosc.xra11.x0.rhead^2 + onoise_total_r.xosc.xra12.x0.rbody^2 + onoise_total_r.xosc.xra12.x0.rhead^2 + onoise_total_r.xosc.xra13.x0.rbody^2 + onoise_total_r.xosc.xra13.x0.rhead^2 + onoise_total_r.xosc.xra14.x0.rbody^2 + onoise_total_r.xosc.xra14.x0.rhead^2
let share_rg = rg2 / total2
let share_rs = rs2 / total2
let share_rref = rref2 / total2
let share_amp_pair = pair2 / total2
let share_amp_load = load2 / total2
let share_iref = iref2 / total2
let share_degen = degen2 / total2
let share_stage2 = stage2 / total2
let share_tail = tail2 / total2
let share_rz = rz2 / total2
let share_rest = 1 - share_m1 - share_rg - share_rs - share_rref - share_amp_pair - share_amp_load - share_iref - share_degen - share_stage2 - share_tail - share_rz
echo "closed_share_m1 = $&share_m1"
echo "closed_share_rg = $&share_rg"
echo "closed_share_rs = $&share_rs"
echo "closed_share_rref = $&share_rref"
echo "closed_share_amp_pair = $&share_amp_pair"
echo "closed_share_amp_load = $&share_amp_load"
echo "closed_share_iref_mirror = $&share_iref"
echo "closed_share_amp_degeneration = $&share_degen"
echo "closed_share_amp_second_stage = $&share_stage2"
echo "closed_share_amp_tail = $&share_tail"
echo "closed_share_rz = $&share_rz"
echo "closed_share_rest = $&share_rest"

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
let rs2 = onoise_total_r.xosc.xra1.x0.rbody^2 + onoise_total_r.xosc.xra1.x0.rhead^2 + onoise_total_r.xosc.xra2.x0.rbody^2 + onoise_total_r.xosc.xra2.x0.rhead^2 + onoise_total_r.xosc.xra3.x0.rbody^2 + onoise_total_r.xosc.xra3.x0.rhead^2 + onoise_total_r.xosc.xra4.x0.rbody^2 + onoise_total_r.xosc.xra4.x0.rhead^2 + onoise_total_r.xosc.xra5.x0.rbody^2 + onoise_total_r.xosc.xra5.x0.rhead^2 + onoise_total_r.xosc.xra6.x0.rbody^2 + onoise_total_r.xosc.xra6.x0.rhead^2
let share_rg = rg2 / total2
let share_rs = rs2 / total2
echo "opened_share_m1 = $&share_m1"
echo "opened_share_rg = $&share_rg"
echo "opened_share_rs = $&share_rs"
rusage time
.endc
.end
