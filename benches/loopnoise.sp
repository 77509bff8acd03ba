* loopnoise: core current noise at xd, 1 kHz, loop closed and loop opened for ac at vctl
.param vdd=1.8
.include benches/loopnoise_circuit.inc

.control
noise v(nsense) ihost lin 3 900 1100 1
setplot noise1
let closed = onoise_spectrum[1]
let closed_pa = 1e12 * closed
set closed = $&closed
echo "closed_pa_rthz = $&closed_pa"

* Rg's share, from the twins; the other devices are renamed in an extracted
* netlist, so their shares are the review run's (make review-noise-shares)
setplot noise2
let rg2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let rg2 = rg2 + onoise_total_rn$k^2
end
let share_rg = rg2 / onoise_total^2
echo "closed_share_rg = $&share_rg"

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
let rg2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let rg2 = rg2 + onoise_total_rn$k^2
end
let share_rg = rg2 / onoise_total^2
echo "opened_share_rg = $&share_rg"
rusage time
.endc
.end
