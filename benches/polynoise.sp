* polynoise: each poly resistor's .noise output against 4kTR of its own dc value
.param vdd=1.8
vdd vdd 0 {vdd}
ihi 0 nhi dc 1n ac 1
xhi nhi 0 0 sky130_fd_pr__res_high_po w=1 l=100
ixh 0 nxh dc 1n ac 1
xxh nxh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=147
rref nref 0 100k
iref 0 nref dc 1n ac 1

.control
op
let r_hi = v(nhi) / 1n
let r_xh = v(nxh) / 1n
set r_hi = $&r_hi
set r_xh = $&r_xh
echo "high_po_ohm = $r_hi"
echo "xhigh_po_ohm = $r_xh"

* an ideal resistor's noise is 4kTR by definition, so it scales the others
noise v(nref) iref lin 1 1e3 1e3
let ideal = onoise_spectrum
set ideal = $&ideal
noise v(nhi) ihi lin 1 1e3 1e3
let ratio_high_po = onoise_spectrum / ($ideal * sqrt($r_hi / 100k))
echo "high_po_noise_ratio = $&ratio_high_po"
noise v(nxh) ixh lin 1 1e3 1e3
let ratio_xhigh_po = onoise_spectrum / ($ideal * sqrt($r_xh / 100k))
echo "xhigh_po_noise_ratio = $&ratio_xhigh_po"
rusage time
.endc
.end
