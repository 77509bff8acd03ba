* rneg: impedance at xg at 16 MHz, motional arm removed, C0 kept, test low or high
.param vdd=1.8
.param ibias=1u
.param test_level=0
.include cells/picxo_core.spice
.include cells/picxo_top.spice
.include benches/pins.inc
xtop xg ibias test clk amp amp_ref vdd 0 picxo_top
vdd vdd 0 {vdd}
ihost vdd ibias {ibias}
vtest tsrc 0 {test_level * vdd}
iprobe 0 xg dc 0 ac 1

.control
op
let xg_dc = v(xg)
if xg_dc < 0.3 or xg_dc > v(vdd)
  echo "rneg: operating point out of range, xg = $&xg_dc"
  quit 1
end
let xs_dc = v(xtop.xcore.xs)
echo "xg_dc_v = $&xg_dc"
echo "xs_dc_v = $&xs_dc"
echo "test_v = $&v(test)"
ac lin 1 16e6 16e6
let rneg_ohm = -real(v(xg))
echo "rneg_ohm = $&rneg_ohm"
rusage time
.endc
.end
