* xg_load: admittance that each block presents at xg at 16 MHz, at rest
.param vdd=1.8
.include benches/pins.inc
vdd vdd 0 {vdd}
ihost vdd ibias 1u
vtest tsrc 0 0
xosc xg_osc xs_osc vdd vctl vref vdd 0 picxo_colpitts
xloop xs_amp vref vctl iref ib_amp vdd 0 picxo_bias_loop
xbias ibias test iref ib_amp ib_det ib_slc vdd 0 picxo_mirror
xdet xg_det amp amp_ref ib_det vdd 0 picxo_detector
xslc xg_slc clk ib_slc vdd 0 picxo_slicer
vosc xg xg_osc 0
vdet xg xg_det 0
vslc xg xg_slc 0
vamp xs_osc xs_amp 0
iprobe 0 xg dc 0 ac 1

* one Rg segment, for the line current at its xg end
.param rg_seg = {sw_sky130_fd_pr__res_xhigh_po_rs * (147 - 0.0592) / (0.35 - 0.056 + 2 * sw_polycd)}
rseg nseg 0 {rg_seg}

.control
op
let xg_dc = v(xg)
echo "xg_dc_v = $&xg_dc"
ac lin 1 16e6 16e6
let w = 2 * pi * 16e6
let y_core = i(vosc) / v(xg)
let y_det = i(vdet) / v(xg)
let y_slc = i(vslc) / v(xg)
let y_rg = (v(xg) - v(xosc.rg9)) / @rseg[resistance] / v(xg)
let y_amp_xs = i(vamp) / v(xs_osc)
let g_core_us = 1e6 * real(y_core)
let g_det_us = 1e6 * real(y_det)
let g_slc_us = 1e6 * real(y_slc)
let g_rg_us = 1e6 * real(y_rg)
let g_amp_xs_us = 1e6 * real(y_amp_xs)
let c_core_ff = 1e15 * imag(y_core) / w
let c_det_ff = 1e15 * imag(y_det) / w
let c_slc_ff = 1e15 * imag(y_slc) / w
let c_amp_xs_ff = 1e15 * imag(y_amp_xs) / w
let rneg_ohm = -real(v(xg))
echo "rneg_ohm = $&rneg_ohm"
echo "g_core_us = $&g_core_us"
echo "c_core_ff = $&c_core_ff"
echo "g_rg_us = $&g_rg_us"
echo "g_det_us = $&g_det_us"
echo "c_det_ff = $&c_det_ff"
echo "g_slc_us = $&g_slc_us"
echo "c_slc_ff = $&c_slc_ff"
echo "g_amp_xs_us = $&g_amp_xs_us"
echo "c_amp_xs_ff = $&c_amp_xs_ff"
rusage time
.endc
.end
