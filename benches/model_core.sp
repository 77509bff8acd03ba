* model_core: operating points, 16 MHz admittances at M1's gate, source and drain, the closed-loop core current noise and the noise at xg
.include benches/loopnoise_circuit.inc

* ports at M1's three nodes; the couplings are open while the noise runs and
* are raised to 1 uF for the admittance runs, which short the other two ports
* at 16 MHz and leave every operating point alone
cpg xg pg 1e-21
vpg pg 0 dc 0 ac 0
cps xs ps 1e-21
vps ps 0 dc 0 ac 0
cpd xosc.drain pd 1e-21
vpd pd 0 dc 0 ac 0

.control
* normal mode
op
let xg_dc = v(xg)
if i(vxd) < 1e-6 or xg_dc < 0.3 or xg_dc > v(vdd)
  echo "model_core: normal-mode operating point out of range, xg = $&xg_dc"
  quit 1
end
let i0 = i(vxd)
let idd = -i(vdd)
let det_id = @m.xdet.xn_peak.msky130_fd_pr__nfet_01v8[id]
let det_gm = @m.xdet.xn_peak.msky130_fd_pr__nfet_01v8[gm]
print xg_dc i0 idd det_id det_gm
set supply = $&v(vdd)
set i0 = $&i0

* core current noise with the loop closed, for its flicker corner
noise v(nsense) ihost dec 10 10 100k
setplot previous
if length(onoise_spectrum) <> 41
  echo "model_core: core current noise sweep missing"
  quit 1
end
wrdata core_noise.txt onoise_spectrum

* open-circuit noise at xg at 16 MHz, which the core puts in series with the
* crystal's motional arm
noise v(xg) ihost lin 1 16e6 16e6
if length(onoise_spectrum) <> 1
  echo "model_core: 16 MHz noise at xg missing"
  quit 1
end
let xg_noise_16m = onoise_spectrum
print xg_noise_16m

* admittance matrix, one column for each driven port; a port's current into
* the circuit is minus its source's branch current
alter ihost acmag = 0
alter cpg = 1e-6
alter cps = 1e-6
alter cpd = 1e-6
alter vpg acmag = 1
ac lin 1 16e6 16e6
let y_gg = -i(vpg)
let y_sg = -i(vps)
let y_dg = -i(vpd)
let det_coupling = abs(v(xdet.peak_gate))
print y_gg y_sg y_dg det_coupling
alter vpg acmag = 0
alter vps acmag = 1
ac lin 1 16e6 16e6
let y_gs = -i(vpg)
let y_ss = -i(vps)
let y_ds = -i(vpd)
print y_gs y_ss y_ds
alter vps acmag = 0
alter vpd acmag = 1
ac lin 1 16e6 16e6
let y_gd = -i(vpg)
let y_sd = -i(vps)
let y_dd = -i(vpd)
print y_gd y_sd y_dd

* test mode, with M1's transconductance from the gate column alone
alter vpd acmag = 0
alter vtest dc = $supply
op
let i0_test = i(vxd)
let idd_test = -i(vdd)
if i0_test < 0.1e-6 or i0_test > 0.8 * $i0
  echo "model_core: test-mode operating point out of range"
  quit 1
end
print i0_test idd_test
alter vpg acmag = 1
ac lin 1 16e6 16e6
let y_sg_test = -i(vps)
print y_sg_test
rusage time
.endc
.end
