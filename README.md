# PICXO

PICXO is a 16 MHz crystal oscillator for the reference of a low-power SKY130 radio. It
draws about 57 uA (supply bench at tt, extracted core) from 1.6 to 1.95 V. The crystal hangs from the xg pin to ground, and a
single NMOS in a Colpitts connection presents at least 300 ohm of negative resistance to
its 60 ohm motional arm. A dc-coupled bias loop after Rohde senses the core's source
current, holds it at about 14.4 uA (startup bench, 110 to 120 us after the supply ramp, tt, extracted core) through a resistor ratio from
the host's 1 uA, and feeds the core's
low-frequency noise back to the gate in antiphase. A peak detector reports the amplitude,
a self-biased slicer gives the clock, and a five-leg mirror sets every current and drops
the core to 0.4 times its current for the production self-test. A small synthesised
block, picxo_selftest, runs that test on the tester's clock, and a real-number
SystemVerilog model of the oscillator serves the chip's own simulations. The datasheet is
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
| clk | output | CMOS | 16 MHz clock into at most 50 fF |
| amp | output | analog | peak-follower output |
| amp_ref | output | analog | replica output; amp minus amp_ref reads 0.52 to 0.62 of the peak gate amplitude (row detector_transfer) |

The self-test block has its own pins (tck, rst_n, start, clk_xo, test_mode, done, pass);
the datasheet gives them with the test's sequence.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its
minimum, typical and maximum, the currents in each state, the model's start-up with the
production crystal, the self-test and the curves. The table below is the release run of
2026-12-24 (`signoff run signoff/picxo.toml --release` on commit e3ef1ea, whose cells, benches,
model and logic are those of this README's tree, from its values.csv and
`spec/table.md`). picxo_colpitts and picxo_bias_loop are drawn, so every row of
`signoff/picxo.toml` simulates them from their extracted layouts; the mirror, detector
and slicer are simulated from their schematics with estimated wire loads. "Extracted
core" below means exactly that mix. Corners: tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C,
high passives), ff_hot (1.95 V, 85 C, low passives) and ff_hot_low_supply (1.6 V, 85 C,
low passives).

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low_supply | Source |
|---|---|---|---|---|---|---|
| rneg, negative resistance at 16 MHz, C0 included | at least 300 ohm | 391.3 | 473.8 | 328.2 | 325.0 | extracted core |
| test_ratio, 20 mismatch samples a corner | 0.36 to 0.44 | 0.400 to 0.408 | 0.399 to 0.407 | 0.402 to 0.408 | 0.401 to 0.408 | extracted core |
| supply_current, oscillating, clk into 50 fF (uA) | at most 60 | 57.5 | | | | extracted core |
| amplitude, peak gate amplitude after a kick (mV) | 200 to 600 | 523.9 | 552.2 | 489.1 | 482.1 | extracted core |
| phase_margin of the bias loop (deg) | at least 55 | 78.5 | 78.9 | 77.2 | 77.0 | extracted core |
| noise_cut at 1 kHz, .noise estimate (dB) | at least 20 | 17.9 | 19.2 | 16.6 | 16.5 | extracted core, missed |
| clock_tt and clock, cycles in 16 us | 254 to 258 | 256 | 255 | 256 | 256 | extracted core |
| startup, supply ramp to a steady clock (us) | at most 100 | 36.3 | 43.1 | 41.6 | 44.8 | extracted core |
| model_amplitude, model against transistors (%) | at most 10 | 3.08 | 2.55 | 2.35 | 2.08 | model, extracted core |
| phase_noise (stretch), Leeson at 1 kHz from .noise (dBc/Hz) | at most -130 | -147.5 | -149.9 | -145.2 | -145.0 | model |
| selftest_bench, failed checks in Icarus and Verilator | 0 | 0 | | | | RTL around the model |
| selftest_reset, outputs unknown after reset | 0 | 0 | | | | RTL, Icarus |
| flow_setup_slack and flow_hold_slack (ns) | at least 0 | 17.08 and 0.089 | | | | sky130hd flow, slow and fast |
| flow_violations | 0 | 0 | | | | sky130hd flow |
| detector_transfer (own) | 0.3 to 0.7 | 0.577 | 0.625 | 0.522 | 0.520 | extracted core |
| clock_test (own), cycles in 16 us, test high | 254 to 258 | 255 | 255 | 256 | 256 | extracted core |
| test_edge_vgd (own), M1's largest gate-drain voltage (V) | at most 1.95 | 1.29 | 0.89 | 1.64 | 1.29 | extracted core |
| test_edge_residual (own), 32 us after the edge (mV) | at most 1 | 0.05 | 0.17 | 0.02 | 0.04 | extracted core |
| hold_start_residual (own), 150 us after power-up, four starts (mV) | at most 1 | 0.09 | 0.12 | 0.11 | 0.08 | extracted core |
| hold_start_switch (own), switch gate after the same starts (V) | at most 0.2 | 2.0e-5 | 1.7e-5 | 1.3e-5 | 1.7e-5 | extracted core |
| filter_residual_match (own), 20 samples (mV) | at most 1 | 0.0003 | 0.0006 | 0.027 | 0.094 | extracted core |
| detector_zero_match (own), 20 samples (mV) | -20 to 20 | -5.0 to 5.9 | -5.0 to 5.9 | -5.1 to 5.9 | -5.1 to 5.9 | schematic |
| detector_400_match (own), 20 samples | 0.3 to 0.7 | 0.469 to 0.495 | 0.510 to 0.536 | 0.426 to 0.452 | 0.427 to 0.453 | schematic |
| slicer_rest_settle (own), ripple with no input (mV) | at most 1 | 0.0001 | 0.0001 | 0 | 0 | schematic |
| slicer_rest_edges (own), clk edges with no input | 0 | 0 | 0 | 0 | 0 | schematic |
| slicer_duty_match (own), duty at 200 mV, 20 samples (%) | 45 to 55 | 46.4 to 51.7 | 45.8 to 52.4 | 46.0 to 50.3 | 45.6 to 50.3 | schematic |
| model_test_ratio (own), test-mode ratio the model is given | 0.36 to 0.44 | 0.405 | 0.405 | 0.406 | 0.405 | extracted core, operating points |

The drawn blocks' own configurations give the core's negative resistance alone (bias set
by dc sources) of 466.2 to 588.7 ohm, worst at ff_hot_low_supply, and the amplifier's dc
gain from xs to vctl of 81.1 to 82.6 dB, worst at ss_cold. Both pass DRC and LVS.

The four planted faults are each caught by signoff's faults check: Rref wired with half
its units in the colpitts (row rneg), a mirror leg left on in test mode (row
model_test_ratio, which reads 0.604), a count window of 15 tck periods in the self-test
(row selftest_bench), and M1's p-well left untied in the layout (LVS).

### Release verdict

`signoff run --release` on each configuration, 2026-12-24:

| Configuration | Verdict | Reason |
|---|---|---|
| picxo_colpitts | SIGNOFF PASS | |
| picxo_bias_loop | SIGNOFF PASS | |
| picxo | SIGNOFF FAIL | noise_cut misses 20 dB (16.5 dB at ff_hot_low_supply); it is on the pending list, and a release admits no open row. Every other row and all three of its faults passed. |

PICXO is therefore not signed off for release. noise_cut stays pending with its best
figure and four recorded attempts in the design notes.

### Clock and current at rest

The clock bench prints the duty cycle of clk over its 16 us window (half-vdd crossings),
and the supply bench prints the current before the crystal rings, averaged over the
window before the kick.

| Figure | tt | ss_cold | ff_hot | ff_hot_low_supply |
|---|---|---|---|---|
| clk duty cycle, normal mode (%) | 48.93 | 48.57 | 48.36 | 47.58 |
| clk duty cycle, test mode (%) | 48.84 | 49.72 | 47.97 | 47.70 |
| supply current at rest, before the crystal rings (uA) | 56.7 | | | |
| supply current at rest, dc operating point of the model bench (uA) | 56.7 | 53.4 | 58.9 | 56.8 |
| supply current oscillating, clock bench (uA) | 57.5 | 54.3 | 60.6 | 57.7 |
| supply current oscillating in test mode, clock bench (uA) | 42.2 | 39.6 | 45.1 | 42.4 |

The supply bench runs at tt only, as the specification bounds the current there (57.5 uA
oscillating); the clock bench averages the current over its counted window, ibias
included. The slicer_rest bench of the same release run gives the slicer alone 10.6 uA
at rest at tt (9.5 to 11.3 uA over the corners, schematic), and the slicer bench of
`benches/blocks.toml` gives its duty cycle as 46.8 to 50.0% at 80, 200 and 600 mV of
gate amplitude at every corner (schematic, run on the slicer cell of this tree).

The detector's own bench at tt gives 21, 69, 193 and 326 mV for gate amplitudes of 100,
200, 400 and 600 mV at a gate dc level of 1.0 V, and the same 193 mV for 400 mV with the
dc level at 0.6 V or at 1.45 V (detector bench of `benches/blocks.toml`, schematic, run
on the detector cell of this tree).

### Layout

The core is drawn by `layout/picxo_colpitts.tcl` and `layout/picxo_bias_loop.tcl`, which
`make layout` runs in Magic to write build/gds/. The pictures are generated by
`tools/layout_png.py` from those GDS files.

| picxo_colpitts | picxo_bias_loop |
|---|---|
| ![picxo_colpitts](doc/picxo_colpitts.png) | ![picxo_bias_loop](doc/picxo_bias_loop.png) |

## Using it

Two commands do all the set-up. `make clock-tt` runs the main job, the whole circuit at
the typical corner giving its 16 MHz clock. `make test` runs the project's unit tests,
draws the core (`make layout`), then runs `signoff run` on each configuration in
signoff/ (the whole circuit, the model, the self-test logic and its flow in picxo.toml,
and each drawn block with its DRC, LVS and extraction in picxo_colpitts.toml and
picxo_bias_loop.toml), and prints `signoff/pending`. `.ci/run` calls `make test` and is
what CI runs.

The project needs signoff, the sign-off command installed on the machine (`signoff help`
is its manual), with ngspice 45, Magic and netgen, Icarus Verilog and Verilator for the
self-test and the model, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow)
with Yosys and OpenROAD for the self-test's flow, and the sky130A PDK under PDK_ROOT. The
pictures need KLayout's Python module (layout) and matplotlib (curves), which CI does not
use. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list in `signoff/pending`, which lists every row not met and every part not
built yet.

While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner, and
`make blocks` runs the mirror's, detector's and slicer's own benches at every corner.
`make curves` runs the datasheet's curves on the extracted core and the model's start-up
at every corner, and `make plots` draws them under doc/. The
review runs are make targets outside CI (`make review`); their results are in the design
review, and each failure met on the way is in the design notes, both under doc/.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file; picxo_core and picxo_top are the levels above the blocks |
| layout/ | the Magic Tcl scripts that draw picxo_colpitts and picxo_bias_loop |
| benches/ | one ngspice deck a bench, the crystal fixtures, block, review and curve configurations, clock_edges.py, which reads clock edges for the clock and startup benches, model.py, the model bench, and the self-test, reset and flow scripts |
| model/ | picxo_model.sv, the real-number model, and startup.sv, its start-up record with the production crystal |
| rtl/ | picxo_selftest.sv, the self-test logic |
| flow/ | the self-test's ORFS configuration, constraints and flow hooks |
| signoff/ | the locked limits, one configuration for the whole circuit and one for each drawn block, and the pending list |
| tests/ | unit tests of clock_edges.py and model.py, the self-test's testbenches under tests/selftest/, and the planted faults under tests/faults/ |
| tools/ | review_config.py, which writes the review runs' configurations under build/, layout_png.py, which draws the layout pictures, and datasheet_plots.py, which draws the curves |
| doc/ | datasheet, design review table, design notes, and the generated curves and layout pictures |

## CPU time of the benches

ngspice's own analysis time of each bench, summed over its corners and mismatch samples
(for the model bench, over its three ngspice runs a corner), as `.ci/run` prints it, from
the fresh-clone CI run of commit 4d606fa (2026-12-24, 8 cores), whose circuits are those
of this tree. That run took 37 minutes of wall time, against an aim of 30, of which the
picxo configuration's faults check took 453 s; the two drawn blocks' configurations took
under a minute and a half each with DRC, LVS and extraction.

| Bench | Runs | Analysis time (s) |
|---|---|---|
| kick | 4 | 3173 |
| startup | 4 | 2393 |
| testedge | 4 | 1907 |
| clock (with clock_test) | 8 | 1522 |
| slicer_match | 80 | 1449 |
| model | 4 | 818 |
| testmode | 80 | 719 |
| supply | 1 | 442 |
| detector_match | 80 | 400 |
| hold_start | 4 | 121 |
| rneg, loop, loopnoise, slicer_rest, bias_loop_gain, colpitts_divider | 24 | 63 |
| selftest, reset, flow | 3 | no ngspice run |

That is about 217 CPU-minutes in all. CI runs before commit ca250e0 took about half as
long on these benches (kick 1885 s, startup 1375 s); the first slow run came with no
change to their circuits, and we did not look into why.
The kick, startup and testedge transients, at 6 to 13 minutes a corner on one thread,
set the wall time. The self-test bench takes 80 to 90 s (Icarus 62 to 71 s, Verilator
15 to 18 s with its build) and the flow about a minute.
