# PICXO

PICXO is a 16 MHz crystal oscillator for the reference of a low-power SKY130 radio. It
draws about 50 uA from 1.6 to 1.95 V. The crystal hangs from the xg pin to ground, and a
single NMOS in a Colpitts connection presents at least 300 ohm of negative resistance to
its 60 ohm motional arm. A dc-coupled bias loop after Rohde senses the core's source
current, holds it at 4/3 of a reference set by the host's 1 uA, and feeds the core's
low-frequency noise back to the gate in antiphase. A peak detector reports the amplitude,
a self-biased slicer gives the clock, and a five-leg mirror sets every current and drops
the core to 0.4 times its current for the production self-test.

```
                     vdd
                      |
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
| xg | analog | 1.0 to 1.3 V dc | crystal to ground; C0 of 2 pF covers crystal, package and pad |
| ibias | input | 1.0 uA | current driven into the pin by the host's reference |
| test | input | CMOS | high: core at 0.4 times its current |
| clk | output | CMOS | 16 MHz clock into at most 50 fF |
| amp | output | analog | peak-follower output |
| amp_ref | output | analog | replica output; amp minus amp_ref reads RESULT_DET of the peak gate amplitude |

## Results

RESULTS_TABLE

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

While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner. The
review runs are make targets outside CI (`make review`); their results are in
`doc/design_review.rst`.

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

CPU_TABLE
