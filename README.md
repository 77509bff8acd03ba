# PICXO

PICXO is a 16 MHz crystal oscillator for the reference of a low-power SKY130 radio. It
draws about 50 uA (supply bench at tt, schematic) from 1.6 to 1.95 V. The crystal hangs from the xg pin to ground, and a
single NMOS in a Colpitts connection presents at least 300 ohm of negative resistance to
its 60 ohm motional arm. A dc-coupled bias loop after Rohde senses the core's source
current, holds it at about 13.7 uA (startup bench, settled, tt) through a resistor ratio from
the host's 1 uA, and feeds the core's
low-frequency noise back to the gate in antiphase. A peak detector reports the amplitude,
a self-biased slicer gives the clock, and a five-leg mirror sets every current and drops
the core to 0.4 times its current for the production self-test.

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
| xg | analog | 0.8 to 1.3 V dc | crystal to ground; C0 of 2 pF covers crystal, package and pad |
| ibias | input | 1.0 uA | current driven into the pin by the host's reference |
| test | input | CMOS | high: core at 0.4 times its current |
| clk | output | CMOS | 16 MHz clock into at most 50 fF |
| amp | output | analog | peak-follower output |
| amp_ref | output | analog | replica output; amp minus amp_ref reads 0.44 to 0.57 of the peak gate amplitude (see below) |

## Results

Figures of the last whole run of `signoff run signoff/picxo.toml` (2026-12-24, from its
`spec/table.md`). Every figure comes from the schematic with estimated wire loads; no
layout is drawn yet, so nothing here is from an extracted layout.

| Row | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|
| rneg, negative resistance at 16 MHz, C0 included | at least 300 ohm | 313.7 ohm | ff_hot | 313.7 to 472.6 | schematic |
| test_ratio, test-mode over normal core current, 20 mismatch samples a corner | 0.36 to 0.44 | 0.418 | ff_hot | 0.386 to 0.418 | schematic |
| supply_current, oscillating, clk into 50 fF | at most 60 uA | 50.1 uA | tt | | schematic |
| amplitude, peak gate amplitude after a kick (Q 1,000) | 200 to 600 mV | 524 mV | ss_cold | 418 to 524 | schematic |
| phase_margin of the bias loop | at least 55 deg | 67.3 deg | ss_cold | 67.3 to 68.7 | schematic |
| noise_cut at 1 kHz (.noise estimate) | at least 20 dB | 16.5 dB, missed | ff_hot | 16.5 to 19.2 | schematic |
| clock_tt, cycles in 16 us at tt | 254 to 258 | 256 | tt | | schematic |
| clock, cycles in 16 us | 254 to 258 | 255 | ss_cold | 255 to 256 | schematic |
| startup, supply ramp to a steady clock (Q 1,000) | at most 100 us | 42.4 us | ss_cold | 19.8 to 42.4 | schematic |
| detector_transfer (own), amp minus amp_ref over the gate amplitude | 0.3 to 0.7 | 0.573 | ss_cold | 0.441 to 0.573 | schematic |
| clock_test (own), cycles in 16 us with test high | 254 to 258 | 255 | every corner | 255 | schematic |
| test_edge_vgd (own), M1's largest gate-drain voltage after a test edge | at most 1.95 V | 1.65 V | ff_hot | 0.91 to 1.65 | schematic |
| test_edge_residual (own), filter residual 32 us after the edge | at most 1 mV | 0.10 mV | ss_cold | 0.02 to 0.10 | schematic |

The model rows (model_amplitude, and the stretch row phase_noise) and the self-test
rows are not measured, because the model and the logic are not built yet; they are on
the pending list with the missed noise_cut.

The detector's transfer at the kick's amplitude is 0.44 at ff_hot (184 mV for 418 mV),
0.51 at tt (240 mV for 471 mV) and 0.57 at ss_cold (300 mV for 524 mV). The detector's
own bench at tt gives 18, 62, 174 and 297 mV for gate amplitudes of 100, 200, 400 and
600 mV at a gate dc level of 1.0 V, and the same 174 mV for 400 mV with the dc level at
0.6 V or at 1.45 V.

## Using it

Two commands do all the set-up. `make clock-tt` runs the main job, the whole circuit at
the typical corner giving its 16 MHz clock. `make test` runs the project's unit tests,
then `signoff run signoff/picxo.toml` on every bench at every corner, and prints
`signoff/pending`. `.ci/run` calls `make test` and is what CI runs.

The project needs signoff, the sign-off command installed on the machine (`signoff help`
is its manual), with ngspice 45 and the sky130A PDK under PDK_ROOT. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list in `signoff/pending`, which lists every row not met and every part not
built yet.

While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner, and
`make blocks` runs the mirror's, detector's and slicer's own benches at every corner. The
review runs are make targets outside CI (`make review`); their results are in the design
review, and each failure met on the way is in the design notes, both under doc/.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file; picxo_core and picxo_top are the levels above the blocks |
| benches/ | one ngspice deck a bench, the crystal fixtures, and clock_edges.py, which reads clock edges for the clock and startup benches |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | unit tests of clock_edges.py, and the planted fault under tests/faults/ |
| tools/ | review_config.py, which writes the review runs' configurations under build/ |
| doc/ | design review table and design notes |

## CPU time of the benches

ngspice's own analysis time of each bench, summed over its corners (and over the
mismatch samples of testmode), as the CI log printed it for the last run on a fresh clone
(2026-12-24). The whole `signoff run` took 878 s on 8 cores; the planted fault added 5 s.

| Bench | Runs | Analysis time (s) |
|---|---|---|
| kick | 3 | 1499 |
| startup | 3 | 1185 |
| testedge | 3 | 1020 |
| clock (with clock_test) | 6 | 728 |
| testmode | 60 | 373 |
| supply | 1 | 109 |
| loop | 3 | 7 |
| loopnoise | 3 | 7 |
| rneg | 3 | 7 |

That is about 82 CPU-minutes in all, nearly twice the 45 first budgeted, because the
kick, startup and testedge transients each take 6 to 8 minutes a corner at one thread.
