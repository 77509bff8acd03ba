Design review
=============

The plan was reviewed twice by reading, before any circuit was built: once for the
first plan (cases R1 to R10) and once more for the plan as fixed (cases S1 to S6). The
first cut was then reviewed as built (cases V1 to V8), and the built specification once
more (cases W1 to W6). Each table keeps each failing
case, its severity, the fix or the reason for none, and the test or run that covers it,
with the result of that run. The first two tables quote the runs made when each case was
closed, on the first cut's schematic with estimated wire loads, except S3, which quotes
the model_start runs of ``make curves`` on the parameters of this tree's extracted core. The third quotes the
release run of 2026-12-24 (``signoff run signoff/picxo.toml --release``), in which
picxo_colpitts and picxo_bias_loop are simulated from their extracted layouts and the
other blocks from their schematics. The fourth quotes the fresh-clone CI runs of commits
4f73dff and 5616655 (2026-12-25) on the same mix, the later where a row names no run. A run named ``make review-*`` is a make target outside CI, and a row
name is a row of ``signoff run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - serious
     - With I0 = 20 uA, C1 = 2 pF and C2 = 10 pF the kicked amplitude exceeds 600 mV
       with low capacitance, even when I0 just meets 300 ohm hot with high
       capacitance.
     - I0 = 4/3 Iref = 13.8 uA; C1 = 1 pF with M1, C2 = 5.6 pF including the error
       amplifier's input; M1 at W/L 800.
     - Rows rneg and amplitude: rneg 313.7 ohm at worst (ff_hot), amplitude 418 to 524 mV. ``make review-crossings`` (rneg hot
       with high capacitance, kick cold with low capacitance, ibias 0.9 to 1.1 uA):
       rneg 313 ohm hot with high capacitance at 1.0 uA (286 at 0.9 uA, 338 at 1.1 uA); kick at ss, -40 C with low capacitance 473, 523 and 569 mV for ibias of 0.9, 1.0 and 1.1 uA, at tt, -40 C with low capacitance 465, 515 and 564 mV, at ff, 1.6 V, 85 C 415 mV (1.0 uA); rneg at ff, 1.6 V, 85 C 279 ohm, missed and listed (the slicer's load on xg). Rerun on the extracted core of 1a98ff2 with more crossings and test high: rneg 343.4 ohm at worst (ss, 1.6 V, 85 C, high passives), kicks 552.2 to 591.9 mV at 1.0 uA (design notes).
   * - R2
     - serious
     - The reference low-pass in the set-point holds I0 near zero for milliseconds
       after power-up, a late ibias and each test edge.
     - Window comparator and switch across the filter; the switch is held closed
       after balance (0.05 uA into 4 pF, 59 to 106 us in the testhold and testmode runs, W2); Iref of 10 uA into Rref = 60 kohm, so C_f charges in
       3 us through it.
     - Row startup: 19.8 to 42.4 us (ss_cold). ``make review-startup`` (ibias 50 us late):
       at tt I0 is 13.9 uA 30 us after ibias and the clock settles 30 us after it (80.2 us from the ramp); at ss_cold 10.1 uA and 43.5 us (93.5 us from the ramp, read again after the edge reader was mended to accept a repeated time point); at ff_hot the transient first stopped at 51 us with 'timestep too small' at vdd's branch; it now completes at all four corners (V3). The test edge is the testedge bench (rows test_edge_residual
       and the testmode ratio, read 80 us after the edge): residual 0.02 to 0.10 mV, ratio 0.386 to 0.418.
   * - R3
     - serious
     - Noise cut of 16 to 20 dB with Rg of 5 to 10 Mohm and a 30 nV/rtHz amplifier.
     - Amplifier pair of 2 x 2560 um2 at 8 uA, five-transistor first stage, Rs =
       45 kohm, reference filtered by a pseudo-resistor and 50 pF.
     - Row noise_cut: 16.5 dB at ff_hot, 17.9 dB at tt, 19.2 dB at ss_cold, missed and pending. ``make review-noise``: the
       kit's res_high_po makes 1.00 of its 4kTR in .noise, res_xhigh_po only 0.014, so
       the loopnoise bench adds the Rg segments' noise itself.
   * - R4
     - serious
     - Rg as a res_high_po line leaves 2 to 22 degrees of phase margin where one lumped
       resistor shows 75 to 89.
     - Rg in res_xhigh_po as ten 1 Mohm segments with 22 fF each; integrating
       amplifier with its zero at twice the Rg pole; crossover near 70 kHz.
     - Row phase_margin: 67.3 to 68.7 degrees, crossover 69 to 75 kHz, 43 dB at 1 kHz. ``make review-loop`` (tt, ss_cold), margin
       with Rg as 1, 3, 10 and 30 segments: 81.8 and 83.8 degrees with one segment, 69.1 and 68.0 with three, 68.5 and 67.2 with ten, 68.4 and 67.0 with thirty, so ten segments are within 0.2 degrees of the line.
   * - R5
     - major
     - 26 dB of amplifier gain leaves a 12.6 mV error and a ratio of 0.433.
     - Two-stage amplifier, 74 to 76 dB of loop gain at 10 Hz (loop bench).
     - Row test_ratio, 20 mismatch samples a corner: 0.386 to 0.418. The testmode bench
       prints vctl, xs and vref in both modes.
   * - R6
     - major
     - The gate's dc level falls while oscillating and reaches -0.2 to -0.4 V at
       ff_hot, past M1's gate-drain rating.
     - xs at 0.58 V at ff_hot and 0.65 V at tt; the amplifier's output reaches 0.03 V
       (testedge bench); its top end is not measured.
     - kick bench, lowest gate and largest gate-drain voltage: lowest gate 359 mV (ff_hot), largest gate-drain voltage 1.17 V.
   * - R7
     - major
     - A replica fed with the gate's dc level puts amp_ref near 0 V.
     - MIM coupling from xg, follower and replica gates biased from one level through
       equal resistors, followers with bulk on source.
     - Row detector_transfer (own): 0.44 to 0.57 of the gate amplitude (ff_hot to ss_cold). Sinks stay at 0.51 V or more.
   * - R8
     - major
     - The self-test counts on stored energy, and a stopped clock returns a stale
       count.
     - Wait before the window, cleared count, acknowledged window.
     - Row selftest_bench: 0 failed checks in Icarus and in Verilator. The cases
       stop_mid_window (141 and 142 edges counted), stop_after_pass (no count after
       the second start) and double_freq (count saturated at 511) all fail as they
       must (selftest bench, model at its tt defaults). Fixed.
   * - R9
     - minor
     - The Q 1,000 crystal is pulled about 2%, so it counts 261 cycles in 16 us.
     - Frequency rows use the Q 50,000 crystal; startup judges period stability.
     - Rows clock_tt and clock: 255 to 256 cycles, 256 at tt. startup periods settle at 61.0 to 61.1 ns
       (Q 1,000), the clock at 62.5 ns (Q 50,000).
   * - R10
     - minor
     - The bench table adds up to more CPU time than planned.
     - Faults aimed at the short AC bench (rneg).
     - CPU time of each bench, from the CI log, in the README: about 82 CPU-minutes,
       15 minutes on 8 cores; the kick, startup and testedge transients take most of it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - S1
     - serious
     - C_f of 100 pF charges from 1 uA into 750 kohm in 75 us, and Rg of 20 Mohm adds
       46 us, so I0 cannot settle within 30 us.
     - Iref of 10 uA into Rref = 60 kohm and C_f = 50 pF (3 us); Rg of 10 Mohm, with
       LVT diodes that carry the gate through the last 2 Mohm while vctl is far from
       it.
     - startup bench, I0 at 30 us: 13.9 uA at tt and ff_hot, 9.9 uA at ss_cold, against a settled 13.7 uA. Fixed.
   * - S2
     - major
     - The switch opens 15 mV short of balance, and the rest decays through R_f C_f, so
       the test-mode current runs 5% high for the whole self-test.
     - The switch stays closed after the window comparator balances (59 to 106 us in the
       testhold and testmode runs, W2), so vreff settles within it.
     - testmode reads its ratio 80 us after a simulated test edge; own row
       test_edge_residual (32 us after the edge, ringing crystal): 0.02 to 0.10 mV. Fixed.
   * - S3
     - major
     - Started soon after power-up, a good part's crystal needs about 11 ms to reach
       80 mV in test mode, and the self-test counts after 8.2 ms.
     - The settle wait becomes 2^14 tck periods, and the self-test bench gets a start
       from a crystal at rest.
     - The model's start-up from rest in test mode reaches 80 mV at 4.4 to 9.3 ms and
       90% of its amplitude at 6.3 to 11.4 ms, ff_hot_low_supply slowest
       (``make curves``, model_start, model on each corner's block runs). The self-test
       bench's from_rest case starts the run right after power-up and passes with 256
       edges. Fixed.
   * - S4
     - major
     - No transistor run shows a clock in test mode.
     - Own row clock_test: the clock bench with test high, the crystal started near
       its test-mode amplitude.
     - Row clock_test: 255 cycles at every corner. Fixed.
   * - S5
     - major
     - Nothing measures amp minus amp_ref.
     - The kick bench prints the reading and its ratio to the gate amplitude; own row
       detector_transfer; the README's pin table gives the transfer.
     - Row detector_transfer: 0.44 to 0.57 of the gate amplitude (ff_hot to ss_cold). Fixed.
   * - S6
     - serious
     - Raising test under a ringing crystal drives the gate below ground and M1's
       gate-drain voltage past 1.95 V at ff_hot.
     - M1's drain sits one LVT diode (about 0.3 V) below the xd pin, bypassed by 20 pF; the amplifier's output already reaches 0.03 V, so its range was not widened.
     - Own row test_edge_vgd: 1.65 V at ff_hot, with the gate at -76 mV for the 60 us simulated. Fixed for the 60 us after the edge; the ms that the crystal takes to reach its test-mode amplitude are not simulated..

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - V1
     - serious
     - rneg at ff, 1.6 V, 85 C with low passives was 278.8 ohm, and 271.0 ohm once the
       core was extracted, against 300.
     - The corner ff_hot_low_supply was added to every row. ``make review-xg`` (xg_load
       bench, schematic) put the loss in the first cut's slicer, which at rest presented
       3.77 uS at xg and looked inductive through its self-biased first stage. The
       slicer was rebuilt with a first stage starved on both sides and biased through a
       tee, so its input sees no Miller feedback (design notes, Blocks). The Iref
       mirror's ratio went from 1:10 to 1:10.5 (its diode at w = 9.5 um), which
       raises I0 by 5% against the extracted core's added capacitance at xs.
     - Row rneg: 325.0 ohm at ff_hot_low_supply, 328.2 at ff_hot, 391.3 at tt, 473.8 at
       ss_cold (extracted core). Row amplitude at ss_cold 552.2 mV, against 524 mV
       before and 600 at most. ``make review-xg`` at ff_hot_low_supply: slicer 0.18 uS
       and 13.4 fF, detector 0.37 uS and 25.4 fF, Rg line -0.28 uS, amplifier through
       xs -1.46 uS and 3.53 pF, the core's own divider -28.9 uS (schematic). Fixed.
   * - V2
     - major
     - test_ratio read 0.414 to 0.422 at the fast corners.
     - The second-stage NMOS of the amplifier moved to W/L 12 at l = 4 um, so o1 sits
       within 10 mV of n1, and the testmode bench raises test at 100 us, after the
       loop's power-up overshoot at ss_cold (design notes, Blocks).
     - Row test_ratio, 20 samples a corner: 0.400 to 0.408 at tt, 0.399 to 0.408 at
       ss_cold, 0.401 to 0.408 at ff_hot, 0.401 to 0.408 at ff_hot_low_supply
       (extracted core, CI run of 5616655). Second draw (seed 7) at ff_hot: 0.403 to 0.409 (schematic,
       testmode bench). Fixed.
   * - V3
     - major
     - The run with ibias 50 us after the supply stopped at ff_hot with "timestep too
       small".
     - The run on the drawable schematic went through with no other change, and the
       cause was not isolated further (design notes, Drawing the core).
     - ``make review-startup`` (extracted core, after the capacitance mend): completes
       at tt, ss_cold and ff_hot, and stops at 51.0 us at ff_hot_low_supply as before;
       the same deck completes there with a 1 ns maximum step or Gear integration.
       Clock steady 40.3 us after ibias at tt, 49.2 us at ss_cold, 54.8 us at ff_hot and
       59.0 us at ff_hot_low_supply (1 ns step); I0 30 us after ibias 14.5, 9.9, 14.6 and
       14.4 uA. On the circuits of 1a98ff2 the run completes at every corner, clock
       steady 39.0 to 47.0 us after ibias (design notes).
   * - V4
     - major
     - The slicer at rest conducted through its output inverter, and its duty cycle was
       66.7% at 80 mV at ss_cold.
     - The rebuilt slicer rests with clk low (a comparator with a deliberate offset) and
       its stages starved; its output pair is fed by a buffer.
     - clock bench duty cycle, normal and test mode: 47.6 to 49.7% at every corner.
       supply bench at tt: 56.7 uA before the crystal rings, 57.5 uA oscillating. slicer
       bench (schematic): 46.8 to 50.0% at 80, 200 and 600 mV at every corner. In the
       README's results, with no gate on either. Fixed.
   * - V5
     - serious
     - The core schematics used undrawable resistors and MIMs over 30 um.
     - Rs and Rref as res_high_po_1p41 units in one row, Rz as res_high_po_0p35,
       Rg as res_xhigh_po_0p35 segments,
       every MIM over 30 um as an array of equal units of 30 um or less; the
       loopnoise bench's noisy twins follow the new sheet resistance.
     - LVS passes in picxo_colpitts.toml and picxo_bias_loop.toml (both SIGNOFF PASS).
       Fixed.
   * - V6
     - major
     - The planted circuit fault patched only the colpitts schematic.
     - tests/faults/rref_half_units.patch wires Rref with half its units in the layout
       script and the schematic together, and the fault rebuilds the GDS.
     - picxo.toml faults check: caught by rneg. A layout fault
       (tests/faults/m1_well_untied.patch) is caught in picxo_colpitts.toml. Fixed.
   * - V7
     - major
     - No row showed the slicer's first stage settling, or the comparator and hold
       starting from either state.
     - Own rows on the short benches slicer_rest and hold_start.
     - slicer_rest_settle: 0.0001 mV at most; slicer_rest_edges: 0 at every corner
       (schematic). hold_start_residual: 0.08 to 0.12 mV, hold_start_switch: 2.0e-5 V at
       most, worst of four starts (extracted core). Fixed.
   * - V8
     - minor
     - noise_cut is 16.5 to 19.2 dB against 20.
     - No new attempt after the first cut; four attempts are recorded in the design
       notes.
     - Row noise_cut: 16.5 dB at ff_hot_low_supply, 16.6 at ff_hot, 17.9 at tt, 19.2 at
       ss_cold (extracted core). Pending then; the amplifier's redesign for noise met it
       (Noise of the closed bias loop, below).

Mismatch rows from the same run, 20 fixed-seed samples a corner: the detector reads
-5.1 to 5.9 mV with no signal (detector_zero_match) and 0.426 to 0.536 of a 400 mV gate
amplitude (detector_400_match); the filter residual with the window comparator's
mismatch is 0.094 mV at most (filter_residual_match, extracted core); the slicer's duty
cycle at 200 mV is 45.6 to 52.4% (slicer_duty_match, schematic), whose low end sits
near the project's own bound of 45%.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - W1
     - serious
     - The self-test passed cores that cannot sustain in test mode: after the 2^14 tck
       wait a part above about 50 ohm of test-mode Rneg still clocked on the crystal's
       stored energy, and the 48 ohm weak part had left the bench for a 30 ohm one. No
       transistor row bounded Rneg with test high.
     - The wait is 2^16 tck (65.5 ms). The selftest bench holds weak parts at 30.5,
       48.0 and 55.0 ohm of test-mode Rneg, each started from its settled normal-mode
       amplitude, and a screen run over 37 model parts. Own rows rneg_test and
       selftest_screen. The datasheet states the screen.
     - selftest_bench: 0 failures, all three weak parts fail (0.16 mV left at the window
       for the 55 ohm part). selftest_screen: 60.2 ohm (163 ohm in normal mode) at the
       model's 11.58 mV threshold, at least 55. rneg_test: 133.2 to 219.7 ohm, at least
       90. The window_15 fault is still caught. Fixed.
   * - W2
     - serious
     - test_edge_residual and filter_residual_match read while the fast-settle switch was
       still closed, and the hold comments and this table gave 35 to 40 us and 0.1 uA.
     - Both read 150 to 160 us after the test edge on the testmode circuit with no
       crystal (testhold nominal, testmode with mismatch), with the switch gate printed
       and bounded by own rows test_edge_switch and filter_switch_match. The comments
       and R2 and S2 give the measured hold.
     - The switch opens 68 to 119 us after the edge, 59 to 106 us past balance (testmode
       and testhold, four corners, 20 samples). test_edge_residual 0.074 to 0.133 mV,
       filter_residual_match 0.138 mV at most, switch gate 0.22 mV at most (CI run of
       5616655). Fixed.
   * - W3
     - serious
     - The slicer's rest state rested on about one sigma of offset: chatter at rest,
       clk resting high and a 52.7 uA crowbar in some mismatch samples.
     - The comparator's pair is twelve units against four on the mean2 side, about
       40 mV of designed offset and eight sigma at ss_cold (design notes, Blocks). The
       slicer_rest rows run 20 samples at four corners and bound clk edges, the clk
       level and the rest current.
     - slicer_rest: no clk edge, clk at 0.7 uV at most, 7.8 to 13.3 uA, ripple 0.0004 mV
       at most (schematic, 80 samples). slicer_duty_match 46.9 to 52.1%. The slicer
       clocks from 9.3 to 21.4 mV of gate amplitude (model bench). Fixed.
   * - W4
     - serious
     - The model's Leeson estimate sat below the thermal floor (-145.0 against
       -144.6 dBc/Hz at ff_hot_low_supply).
     - Leeson's expression with the noise factor F from a 16 MHz .noise run at xg and
       the flicker corner fc of the closed-loop core current; the model bench prints F,
       fc and the floor and fails if the estimate lies below it.
     - F 4.2 to 5.4 dB, fc 149 to 159 Hz, floor -147.8 to -144.4 dBc/Hz, phase_noise
       -141.8 to -139.6 dBc/Hz, 4.8 to 6.0 dB above the floor. Fixed.
   * - W5
     - serious
     - CI took 217 CPU-minutes of ngspice analysis with the faults' reruns on top, too
       much for a two-core machine.
     - Tolerances per deck, the kick released from the crystal's motional arm, shorter
       transients with their states printed and guarded, interpolated duty readings, a
       500 ns step for the benches with no crystal, and a cheap bench for the model's
       test ratio under its fault (design notes, Benches and CI time). ``.ci/run``
       prints the total with the faults' reruns.
     - 91.4 CPU-minutes with the faults' reruns (fresh-clone run of 4f73dff, read by the
       mended time report); 85.6 CPU-minutes as ``.ci/run`` printed it in the fresh-clone
       run of dc9ff02. The run of 5616655 on the next machine printed 194.5, and after the
       bias loop's redraw the run of 4e7c5cb 275.3. The fresh-clone run of 223496c, with
       the core's fingers merged in its simulated netlist, the kick, startup, slicer_match
       and detector_match benches started nearer the state they read, and two runs at a
       time, printed 108.2 (design notes, Benches and CI time). The sign-off run of
       1a98ff2 printed 55.6 on a machine about 2.3 times faster: met there, and the
       total is read with the machine it ran on.
   * - W6
     - minor
     - README and datasheet gave the same run's currents 0.1 uA apart, the README spoke
       of a rest current read before a kick that the supply bench does not have, and the
       core-alone Rneg stood beside the whole-circuit one without its reason.
     - The README holds the IP, its diagram, pins, results with their run and its two
       commands; both documents take their figures from the one CI run; the core-alone
       Rneg is given with the amplifier's input capacitance that its bench leaves out.
       The CPU table and its narrative moved to the design notes.
     - Reading of README and datasheet against values.csv of the run. Fixed.

Review of the release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - Y1
     - serious
     - Test high at ff, 1.6 V, 85 C, high passives: the pair left saturation, ratio
       0.217 to 0.391.
     - Degeneration halved, second stage 32/4.
     - test_ratio_crossing 0.400 to 0.407, amp_dc_gain_test 68.5 dB or more. Fixed.

Noise of the closed bias loop
-----------------------------

noise_cut missed 20 dB (V8) because the error amplifier's NMOS loads, Rs and the pair
made most of the closed-loop core current noise. The amplifier was redesigned for noise
(design notes, noise_cut, attempts 5 to 8): the pair is 1280/1.5 a side with its bulk on
vdd, the loads are degenerated by 26 kohm of res_high_po each, and the second stage is an
undegenerated 32/4 LVT device. The share of each device in the closed-loop core current
noise power at 1 kHz is below, from ``make review-noise-shares`` (loopnoise_shares bench,
schematic, 900 to 1100 Hz) on the circuits of commit 1a98ff2. Rs, whose 46.8 kohm sets
I0, is the largest part; the loads with their degeneration make 9 to 13%. On the
extracted core, in the sign-off run of commit 1a98ff2, noise_cut reads 20.8 dB at ff_hot_low_supply,
20.9 at ff_hot, 21.5 at tt and 21.8 at ss_cold, closed 0.63 to 0.91 pA/rtHz, with the
opened figure at 9.98 pA/rtHz or less; the aim of 0.85 pA/rtHz closed is missed at the
two fast corners.

.. list-table::
   :header-rows: 1

   * - Share of the closed-loop noise power (%)
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
   * - Rs, the sense resistor (xra1 to xra6)
     - 62.8
     - 63.8
     - 58.8
     - 57.7
   * - amplifier pair (xpa1, xpa2)
     - 25.8
     - 25.2
     - 27.8
     - 28.2
   * - load degeneration (xrd1a to xrd2b)
     - 7.2
     - 6.8
     - 8.3
     - 8.8
   * - amplifier loads (xna1, xna2)
     - 2.8
     - 2.2
     - 3.9
     - 4.2
   * - tail source (xpb1, xpb0)
     - 0.24
     - 0.51
     - 0.13
     - 0.12
   * - second stage (xna7, xpb2)
     - 0.04
     - 0.04
     - 0.05
     - 0.05
   * - Rg, the gate line
     - 0.30
     - 0.43
     - 0.22
     - 0.24
   * - Iref mirror (xpi0, xpi1)
     - 0.05
     - 0.05
     - 0.05
     - 0.05
   * - M1
     - 0.02
     - 0.03
     - 0.02
     - 0.02
   * - Rz
     - 0.01
     - 0.01
     - 0.00
     - 0.00
   * - the rest (mirror legs, comparator, filter; Rref under 0.01)
     - 0.81
     - 1.0
     - 0.79
     - 0.75
   * - closed loop (pA/rtHz)
     - 0.752
     - 0.627
     - 0.900
     - 0.909
   * - opened loop (pA/rtHz)
     - 8.96
     - 7.77
     - 9.98
     - 9.95
   * - cut (dB)
     - 21.52
     - 21.86
     - 20.90
     - 20.78
