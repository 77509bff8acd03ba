# PICXO

PICXO is a 16 MHz crystal oscillator for the reference of a low-power SKY130 radio. It
draws about 58 uA from 1.6 to 1.95 V (57.7 uA at tt, supply bench of the run below). The
crystal hangs from the xg pin to ground, and a single NMOS in a Colpitts connection
presents at least 300 ohm of negative resistance to its 60 ohm motional arm at every
corner. A dc-coupled bias loop after Rohde senses the core's source current, holds it at
about 14.4 uA (14.35 uA at tt, operating point of the model bench in the same run)
through a resistor ratio from the host's 1 uA, and feeds the core's low-frequency noise
back to the gate in antiphase. A peak detector reports the amplitude, a self-biased
slicer gives the clock, and a five-leg mirror sets every current and drops the core to
0.4 times its current for the production self-test. A small synthesised block,
picxo_selftest, runs that test on the tester's clock, and a real-number SystemVerilog
model of the oscillator serves the chip's own simulations. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
                     vdd
                      |  (drain through a 0.3 V LVT diode, bypassed)
  xg o----+-----------+-- M1 (own p-well, bulk on xs) ---------- picxo_colpitts
  crystal |           |        C1 xg-xs, C2 xs-vss, Rs xs-vss, Rref vref-vss
  and C0  |           +-- Rg (10 x 1 Mohm) -- vctl              |
          |                                  ^                  | xs, vref
          |                    picxo_bias_loop: Iref x10 into vref,
          |                    filter with fast-settle switch, integrating amplifier
          +--> picxo_detector --> amp, amp_ref
          +--> picxo_slicer ----> clk
  ibias o--> picxo_mirror --> iref (5 legs, 2 when test is high), ib_amp, ib_det, ib_slc
  test  o--^
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.6 to 1.95 V | only supply |
| vss | ground | 0 V | substrate and ground |
| xg | analog | 1.06 to 1.35 V dc at rest | crystal to ground; C0 of 2 pF covers crystal, package and pad |
| ibias | input | 1.0 uA | current driven into the pin by the host's reference |
| test | input | CMOS | high: core at 0.4 times its current |
| clk | output | CMOS | 16 MHz clock into at most 50 fF, low while the crystal is still |
| amp | output | analog | peak-follower output |
| amp_ref | output | analog | replica output; at the normal-mode amplitude (543 to 586 mV, Q 1,000 crystal) amp minus amp_ref reads 0.55 to 0.62 of the peak gate amplitude (row detector_transfer), less at lower amplitudes (datasheet) |

The self-test block has its own pins (tck, rst_n, start, clk_xo, test_mode, done, pass);
the datasheet gives them with the test's sequence and the screen it makes.

## Results

The table is the sign-off run of commit 1a98ff2 (`make signoff` on each of the four
configurations, 2026-12-26), whose cells, benches, model and logic are those of this tree.
picxo_colpitts and picxo_bias_loop are drawn, so every row simulates them from their
extracted layouts, Magic's netlist with each transistor's fingers merged into one
instance; the mirror, detector and slicer are simulated from their schematics with
estimated wire loads. "Extracted core" below means exactly that mix. Corners: tt (1.8 V,
27 C), ss_cold (1.6 V, -40 C, high passives), ff_hot (1.95 V, 85 C, low passives) and
ff_hot_low_supply (1.6 V, 85 C, low passives). Rows marked own are the project's, beside
the specification's.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low_supply | Source |
|---|---|---|---|---|---|---|
| rneg, negative resistance at 16 MHz, C0 included (ohm) | at least 300 | 411.1 | 464.7 | 366.2 | 353.8 | extracted core |
| rneg_test (own), the same with test high (ohm) | at least 90 | 187.7 | 223.8 | 161.2 | 155.1 | extracted core |
| test_ratio, 20 mismatch samples a corner | 0.36 to 0.44 | 0.401 to 0.407 | 0.400 to 0.408 | 0.402 to 0.408 | 0.402 to 0.408 | extracted core |
| supply_current, oscillating, clk into 50 fF (uA) | at most 60 | 57.7 | | | | extracted core |
| amplitude, peak gate amplitude after a kick (mV) | 200 to 600 | 575.8 | 543.4 | 585.8 | 555.2 | extracted core |
| kick_settled (own), change over the last 10 us (%) | -1 to 1 | 0.20 | 0.33 | 0.16 | -0.27 | extracted core |
| phase_margin of the bias loop (deg) | at least 55 | 82.6 | 82.6 | 82.2 | 82.1 | extracted core |
| noise_cut at 1 kHz, .noise estimate (dB) | at least 20 | 21.5 | 21.8 | 20.9 | 20.8 | extracted core |
| clock_tt and clock, cycles in 16 us | 254 to 258 | 255 | 255 | 255 | 255 | extracted core |
| clock_test (own), cycles in 16 us, test high | 254 to 258 | 255 | 255 | 255 | 255 | extracted core |
| startup, supply ramp to a steady clock (us) | at most 100 | 26.5 | 32.7 | 29.3 | 33.3 | extracted core |
| model_amplitude, model against transistors (%) | at most 10 | 0.50 | 0.79 | 0.20 | 0.70 | model, extracted core |
| phase_noise (stretch), Leeson at 1 kHz (dBc/Hz) | at most -130 | -141.4 | -142.1 | -140.7 | -140.5 | model |
| detector_transfer (own) | 0.3 to 0.7 | 0.591 | 0.622 | 0.552 | 0.547 | extracted core |
| test_edge_vgd (own), M1's largest gate-drain voltage (V) | at most 1.95 | 1.28 | 0.87 | 1.62 | 1.27 | extracted core |
| test_edge_residual (own), 150 us after the edge (mV) | at most 1 | 0.108 | 0.078 | 0.141 | 0.100 | extracted core |
| test_edge_switch (own), switch gate there (V) | at most 0.2 | 1.3e-4 | 6.2e-5 | 4.2e-5 | 8.1e-5 | extracted core |
| filter_residual_match and filter_switch_match (own), 20 samples (mV, V) | at most 1, 0.2 | 0.111, 1.5e-4 | 0.083, 1.1e-4 | 0.153, 2.0e-4 | 0.105, 1.4e-4 | extracted core |
| hold_start_residual and hold_start_switch (own), four starts (mV, V) | at most 1, 0.2 | 0.087, 9.4e-5 | 0.064, 5.1e-5 | 0.117, 4.0e-5 | 0.080, 3.4e-5 | extracted core |
| detector_zero_match (own), 20 samples (mV) | -20 to 20 | -5.0 to 5.9 | -5.0 to 5.9 | -5.1 to 5.9 | -5.1 to 5.9 | schematic |
| detector_400_match (own), 20 samples | 0.3 to 0.7 | 0.471 to 0.497 | 0.510 to 0.538 | 0.428 to 0.453 | 0.428 to 0.454 | schematic |
| slicer_rest rows (own), 20 samples: clk edges, clk level (V), current (uA) | 0, at most 0.2, at most 15 | 0, 1.3e-7, 12.7 | 0, 5.8e-8, 12.0 | 0, 7.1e-7, 13.3 | 0, 5.4e-7, 12.3 | schematic |
| slicer_duty_match (own), duty at 200 mV, 20 samples (%) | 45 to 55 | 49.7 to 52.1 | 48.3 to 51.3 | 48.9 to 51.6 | 46.9 to 50.3 | schematic |
| model_test_ratio (own), test-mode ratio the model is given | 0.36 to 0.44 | 0.405 | 0.404 | 0.405 | 0.405 | extracted core, operating points |
| selftest_bench, failed checks in Icarus and Verilator | 0 | 0 | | | | RTL around the model |
| selftest_screen (own), smallest passing test-mode Rneg (ohm) | at least 55 | 60.2 | | | | RTL around the model |
| selftest_reset, outputs unknown after reset | 0 | 0 | | | | RTL, Icarus |
| flow_setup_slack and flow_hold_slack (ns) | at least 0 | 16.86 and 0.079 | | | | sky130hd flow, slow and fast |
| flow_violations | 0 | 0 | | | | sky130hd flow |

The slicer_rest_settle row (ripple of the self-biased stage at rest) reads 0.0004 mV at
most. The own row test_ratio_crossing holds the test-mode ratio at ff, 1.6 V, 85 C with
high passives, the crossing where the amplifier's pair has the least headroom with test
high: 0.400 to 0.407 over 20 samples (picxo_crossings.toml). picxo, picxo_colpitts,
picxo_bias_loop and picxo_crossings each end SIGNOFF PASS in that run, with DRC, LVS,
the core's own negative resistance and the amplifier's dc gain in the two drawn blocks
(74.6 to 76.1 dB, and 68.5 to 74.2 dB with the test-mode Iref of 0.4 uA, own row
amp_dc_gain_test, at the four corners and that crossing). `signoff/pending` holds only
the tuning array, which the specification announces as later work and which is not
built yet. The core's negative resistance alone,
with its bias set by dc sources, is 466.2 to 588.7 ohm (worst at ff_hot_low_supply).
That bench leaves out the error amplifier's input capacitance at xs (2.8 to 3.3 pF at
16 MHz, the xg_load bench of `make review-xg` on the schematic of the same pair), which
adds to C2 in the whole circuit and accounts for most of the difference from rneg's
353.8 ohm. The four planted faults are each caught: Rref wired with half its units (row
rneg), a mirror leg left on in test mode (row model_test_ratio), a count window of 15
tck periods in the self-test (row selftest_bench) and M1's p-well left untied in the
layout (LVS).

A whole `.ci/run` should take at most 100 CPU-minutes of ngspice analysis, the faults'
reruns included; it prints its total. The fresh-clone CI run of commit 3363458 printed
52.8 CPU-minutes on this project's 8-core machine, two ngspice runs at a time, in 39
minutes of wall time (55.6 in the sign-off run of 1a98ff2, four at a time). The run
of commit 223496c printed 108.2 on a machine about 2.3 times slower, so the budget is met
only on machines within about 1.8 times this one's speed. The design notes give each
bench's share and how much the machine's own speed moves the total.

## Using it

Two commands cover the normal work. `make clock-tt` runs the main job, the whole circuit
at the typical corner giving its 16 MHz clock. `make test` runs the unit tests, draws
the core (`make layout`), writes its netlist for simulation, Magic's extraction with each
transistor's fingers merged (`make pex`), runs `signoff run` two ngspice runs at a time
on each configuration in signoff/ (the
whole circuit with the model, the self-test logic and its flow in picxo.toml, and each
drawn block with its DRC, LVS and extraction in picxo_colpitts.toml and
picxo_bias_loop.toml, and the rows held at crossings of the corners in
picxo_crossings.toml), and prints `signoff/pending`. `.ci/run` calls `make test`, prints
the ngspice analysis time of every bench and fault rerun with the total, and is what CI
runs.

The project needs signoff, the sign-off command installed on the machine (`signoff help`
is its manual), with ngspice 45, Magic and netgen, Icarus Verilog and Verilator for the
self-test and the model, OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD
for the self-test's flow, and the sky130A PDK under PDK_ROOT. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`, which lists every row not met and every part not
built yet.

While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner.
`make blocks`, `make curves`, `make plots` and `make review` run the block benches, the
datasheet's curves and the review runs outside CI; the design notes and the design
review under doc/ hold what they found.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file; picxo_core and picxo_top are the levels above the blocks |
| layout/ | the Magic Tcl scripts that draw picxo_colpitts and picxo_bias_loop |
| benches/ | the ngspice benches, crystal fixtures, block, review and curve configurations, clock_edges.py, the model bench model.py, and the self-test, reset and flow scripts |
| model/ | picxo_model.sv, the real-number model, and startup.sv, its start-up record with the production crystal |
| rtl/ | picxo_selftest.sv, the self-test logic |
| flow/ | the self-test's ORFS configuration, constraints and flow hooks |
| signoff/ | the locked limits, one configuration for the whole circuit, one for each drawn block and one for crossings of the corners, and the pending list |
| tests/ | unit tests of clock_edges.py and model.py, the self-test's testbenches, and the planted faults |
| tools/ | analysis_time.py (CI's time report), review_config.py, layout_png.py and datasheet_plots.py |
| doc/ | datasheet, design review, design notes, and the generated curves and layout pictures |
