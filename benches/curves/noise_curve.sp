* noise_curve: core current noise at xd from 10 Hz to 100 kHz, loop closed and opened at vctl
.param vdd=1.8
.include benches/loopnoise_circuit.inc

.control
noise v(nsense) ihost dec 10 10 100k 1
setplot noise1
let closed = onoise_spectrum
wrdata noise_closed.txt closed

alter lopen = 1e6
alter chold = 1e-3
noise v(nsense) ihost dec 10 10 100k 1
setplot noise3
let opened = onoise_spectrum
wrdata noise_opened.txt opened
* point 20 of dec 10 from 10 Hz is 1 kHz
let f_check = frequency[20]
let cut_1k_db = 20 * log10(opened[20] / noise1.closed[20])
echo "f_check_hz = $&f_check"
echo "cut_1k_db = $&cut_1k_db"
rusage time
.endc
.end
