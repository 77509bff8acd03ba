PICXO, 16 MHz microwatt crystal oscillator
==========================================

PICXO is a 16 MHz crystal oscillator for the frequency reference of a low-power radio on
SKY130. The crystal hangs from one pin (xg) to ground, and a single NMOS in a Colpitts
connection presents at least 300 ohm of negative resistance to its 60 ohm motional arm
at every corner, so a crystal five times worse than nominal still starts. The core runs
from about 14.4 uA and the whole macro from about 58 uA at 1.8 V. A peak detector reports
the amplitude on two pins, a self-biased slicer gives a CMOS clock, and a test pin drops
the core to 0.4 times its current for the production self-test, which a small
synthesised block runs on the tester's 1 MHz clock.

How it works
------------

M1's gate is the crystal node. C1 (gate to source) and C2 (source to ground) form the
Colpitts divider, and M1 sits in its own p-well tied to its source, so its body does not
load the divider. The core's current is held by a dc-coupled loop after Rohde: the
source current flows through Rs, and an integrating amplifier drives the gate through
Rg of 10 Mohm until the source voltage equals the drop of Iref (about ten times the
host's current) across Rref. I0 is therefore Iref times Rref over Rs, 14.1 to 14.5 uA over the corners (operating point of the model bench). Because the loop holds the
mean current, the amplitude settles where M1's large-signal transconductance falls to
the critical value of the tank, and the loop also feeds the core's low-frequency noise
back to the gate in antiphase. The amplifier's large pair and degenerated loads keep
its own noise low, so the loop cuts the core's current noise at 1 kHz by 20.8 to 21.8 dB
(row noise_cut). A low-pass filter on the reference keeps the
amplifier's reference quiet, and a window comparator closes a switch across it while
the reference is moving (power-up, a late ibias, each test edge), so the current
is within 0.6% of its held value 30 us after the supply ramp at tt and at the fast
corners (startup bench, extracted); at ss_cold it overshoots and comes back over the
next 50 us (see Start-up).

The five-leg mirror takes the host's 1 uA at ibias and sets every current in the macro.
With test high, three of the five Iref legs are switched off, so Iref, and with it I0,
drops to 0.4 times its value. The detector couples xg into an NMOS peak follower and an
identical replica, both biased from one level, so amp minus amp_ref reads the amplitude
alone. The slicer couples xg into two self-biased, current-starved inverting stages and
a comparator against the second stage's own mean, so the clock's duty cycle stays near
50% from 200 mV of gate amplitude upward. The comparator's pair is three to one in
width, which parks clk low with no input about eight sigma clear of its mismatch, so the
slicer needs 7.6 to 22.9 mV of gate amplitude before it clocks.

The detector's own bench drives xg through 2 kohm and 2 pF, so at 16 MHz the gate sees
about 0.93 of the source's amplitude. At tt it gives 21, 69, 193 and 326 mV of amp minus
amp_ref for 92.5, 185, 370 and 555 mV of peak amplitude at xg (100, 200, 400 and 600 mV
at the source) at a gate dc level of 1.0 V, and the same 193 mV for the 400 mV source step
with the dc level at 0.6 V or at 1.45 V (detector bench of ``make blocks``, schematic). The
ratio therefore falls with the amplitude, from 0.59 at 555 mV to 0.23 at 92.5 mV. The slicer's own bench gives one clk edge pair a cycle at
80, 200 and 600 mV at every corner, with a duty cycle of 49.1 to 51.2% at 200 mV and
43.5 to 52.5% at 80 mV (slicer bench, schematic, nominal runs of the slicer of this
tree while designing).

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level or range
     - Function
   * - vdd
     - supply
     - 1.6 to 1.95 V
     - only supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - xg
     - analog
     - 1.06 to 1.35 V dc at rest; while oscillating, 543 to 586 mV peak with the Q 1,000
       crystal after a kick (row amplitude) and 569 to 608 mV settled with the Q 50,000
       crystal (model, Start-up)
     - crystal to ground; C0 of 2 pF covers crystal, package and pad
   * - ibias
     - input
     - 1.0 uA into the pin
     - bias current from the host's reference
   * - test
     - input
     - CMOS
     - high: core at 0.4 times its current (self-test)
   * - clk
     - output
     - CMOS, at most 50 fF
     - 16 MHz clock, low while the crystal is still
   * - amp
     - output
     - analog, high impedance
     - peak-follower output
   * - amp_ref
     - output
     - analog, high impedance
     - replica output; at the normal-mode amplitude (543 to 586 mV, Q 1,000 crystal) amp
       minus amp_ref is 0.55 to 0.62 of the peak gate amplitude (row
       detector_transfer), and less at lower amplitudes (How it works, detector curve)

Operating conditions
--------------------

Supply 1.6 to 1.95 V, junction temperature -40 to 85 C, ibias 1.0 uA. The crystal is a
16 MHz fundamental part with a motional resistance of 60 ohm, unloaded Q of 50,000
(29.8 mH, 3.32 fF) and C0 of 2 pF with the package. Every figure is untrimmed.

The four corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high resistance and
capacitance), ff_hot (1.95 V, 85 C, low resistance and capacitance) and
ff_hot_low_supply (1.6 V, 85 C, low resistance and capacitance).

Electrical characteristics
--------------------------

Every figure below comes from the sign-off run named under the table, with the crystal of
the operating conditions unless a row says otherwise. Minimum and maximum are taken over
the four corners, and over the 20 mismatch samples at each corner where a row has them.
Typical is tt. "Extracted" means that picxo_colpitts and picxo_bias_loop are simulated
from their extracted layouts and the mirror, detector and slicer from their schematics
with estimated wire loads. "Schematic" means that the block of the row is simulated from
its schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 12 17

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Negative resistance at 16 MHz, C0 included
     - at least 300
     - 353.8
     - 411.1
     - 464.7
     - ohm
     - extracted, rneg
   * - Negative resistance at 16 MHz, test high
     - at least 90 (own)
     - 155.1
     - 187.7
     - 223.8
     - ohm
     - extracted, rneg_test
   * - Test-mode over normal core current, 20 mismatch samples a corner
     - 0.36 to 0.44
     - 0.400
     - 0.401 to 0.407
     - 0.408
     -
     - extracted, test_ratio
   * - Peak gate amplitude, Q 1,000 crystal after a kick
     - 200 to 600
     - 543.4
     - 575.8
     - 585.8
     - mV
     - extracted, amplitude
   * - Change of that amplitude over its last 10 us
     - -1 to 1 (own)
     - -0.27
     - 0.20
     - 0.33
     - %
     - extracted, kick_settled
   * - Supply current, oscillating, clk into 50 fF
     - at most 60 at tt
     - 54.9
     - 57.7
     - 60.8
     - uA
     - extracted, supply_current (tt) and clock bench
   * - Phase margin of the bias loop
     - at least 55
     - 82.1
     - 82.6
     - 82.6
     - deg
     - extracted, phase_margin
   * - Noise cut at 1 kHz, .noise estimate
     - at least 20
     - 20.8
     - 21.5
     - 21.8
     - dB
     - extracted, noise_cut
   * - Clock cycles in 16 us, Q 50,000 crystal
     - 254 to 258
     - 255
     - 255
     - 255
     - cycles
     - extracted, clock_tt and clock
   * - Clock cycles in 16 us, test high
     - 254 to 258 (own)
     - 255
     - 255
     - 255
     - cycles
     - extracted, clock_test
   * - clk duty cycle, normal and test mode
     -
     - 49.2
     - 52.0 to 52.1
     - 52.4
     - %
     - extracted, clock bench
   * - Start-up, 1 us supply ramp to a steady clock, Q 1,000 crystal
     - at most 100
     - 26.5
     - 26.5
     - 33.3
     - us
     - extracted, startup
   * - amp minus amp_ref over the peak gate amplitude
     - 0.3 to 0.7 (own)
     - 0.547
     - 0.591
     - 0.622
     -
     - extracted, detector_transfer
   * - amp minus amp_ref with no signal, 20 mismatch samples
     - -20 to 20 (own)
     - -5.1
     - -5.0 to 5.9
     - 5.9
     - mV
     - schematic, detector_zero_match
   * - clk duty cycle at 200 mV, 20 mismatch samples
     - 45 to 55 (own)
     - 46.9
     - 49.6 to 52.1
     - 52.1
     - %
     - schematic, slicer_duty_match
   * - Slicer current at rest, 20 mismatch samples
     - at most 15 (own)
     - 7.8
     - 8.9 to 12.7
     - 13.3
     - uA
     - schematic, slicer_rest_idd
   * - M1 gate-drain voltage after a test edge
     - at most 1.95 (own)
     - 0.87
     - 1.28
     - 1.62
     - V
     - extracted, test_edge_vgd
   * - Filter residual 150 us after a test edge, switch open
     - at most 1 (own)
     - 0.073
     - 0.100 to 0.111
     - 0.153
     - mV
     - extracted, test_edge_residual and filter_residual_match
   * - Model amplitude error against the transistors
     - at most 10
     - 0.2
     - 0.5
     - 0.8
     - %
     - model on each corner's parameters, model_amplitude
   * - Phase noise at 1 kHz, Leeson estimate
     - at most -130 (stretch)
     - -142.1
     - -141.4
     - -140.5
     - dBc/Hz
     - model, phase_noise
   * - Self-test bench, failed checks in Icarus and Verilator
     - 0
     -
     - 0
     -
     -
     - RTL, selftest_bench
   * - Smallest test-mode Rneg that passes the self-test
     - at least 55 (own)
     -
     - 60.2
     -
     - ohm
     - RTL and model, selftest_screen
   * - Self-test outputs unknown after reset
     - 0
     -
     - 0
     -
     -
     - RTL, selftest_reset
   * - Self-test setup slack (slow) and hold slack (fast), 5% derate
     - at least 0
     -
     - 16.86 and 0.079
     -
     - ns
     - flow, flow_setup_slack and flow_hold_slack
   * - Self-test detailed-route violations
     - 0
     -
     - 0
     -
     -
     - flow, flow_violations

Figures from the sign-off run of commit 1a98ff2 (``make signoff``, 2026-12-26), whose
cells, benches, model and logic are those of this datasheet's tree, from its
spec/table.md, values.csv and run logs. picxo, picxo_colpitts, picxo_bias_loop and
picxo_crossings each ended SIGNOFF PASS. The model's amplitude error is taken on the
parameters that the model bench passes at each corner; the model's own defaults are
older than the circuit and serve the self-test benches (see the model's header). The clock bench averages the supply current over 10 to 18 us of its
run, ibias included. The specification bounds the supply current at tt only; it is
60.8 uA at ff_hot. Every row meets its limit (see Unmet figures).

Supply current
--------------

The macro's whole supply current, ibias included, in each state:

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
     - Source
   * - oscillating, normal mode (uA)
     - 57.8
     - 54.9
     - 60.8
     - 58.0
     - extracted, clock bench
   * - oscillating, test mode (uA)
     - 42.2
     - 39.8
     - 45.2
     - 42.5
     - extracted, clock bench with test high
   * - at rest, normal mode (uA)
     - 56.9
     - 54.0
     - 59.0
     - 57.0
     - extracted, operating point of the model bench
   * - at rest, test mode (uA)
     - 41.8
     - 39.5
     - 43.6
     - 41.9
     - extracted, operating point of the model bench

At rest the crystal is still and clk is low. The slicer's self-biased stages draw their
bias whether or not the crystal rings, so the current at rest is within 2 uA of the
current while oscillating. In test mode the core and the reference drop to 0.4 times
their current, and everything else keeps its own.

Start-up
--------

From a 1 us supply ramp with ibias present, the bias loop closes its fast-settle switch,
brings I0 near its final value and opens the switch again. The startup bench reads I0
averaged over 29 to 31 us and over 45 to 55 us after the ramp, against the held I0 of
the model bench's operating point (sign-off run of commit 1a98ff2):

.. list-table::
   :header-rows: 1

   * - Startup bench, extracted
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
   * - I0 at 30 us (uA)
     - 14.43
     - 10.55
     - 14.60
     - 14.39
   * - I0 over 45 to 55 us (uA)
     - 14.92
     - 15.25
     - 15.07
     - 14.87
   * - held I0, model bench operating point (uA)
     - 14.35
     - 14.09
     - 14.52
     - 14.32

At ss_cold the loop is still coming out of its power-up overshoot at 45 to 55 us, 8%
above its held current. While the crystal builds up, the mean current also runs a few
percent above the held value at the other corners.

The self-biased slicer rests with clk low and starts toggling once the gate amplitude
passes its designed offset (11.6 mV at tt, 9.3 to 21.4 mV over the corners, model
bench). With the Q 1,000 crystal of the startup bench, the clock is steady 26.5 to
33.3 us after the ramp (extracted, startup row). A late ibias (50 us after the supply)
gave a steady clock 39.0 to 47.0 us after ibias, with I0 at 10.2 to 14.6 uA 30 us after
ibias (extracted, ``make review-startup`` on the circuits of commit 1a98ff2).

The production crystal, at Q 50,000, is too slow for a transistor run. The model, on
parameters from each corner's block runs (``make curves``, bench model_start, on the
circuits of commit 1a98ff2), gives:

.. list-table::
   :header-rows: 1

   * - From power-up, Q 50,000 crystal
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
   * - first clk edge, normal mode (ms)
     - 1.61
     - 1.35
     - 1.94
     - 2.05
   * - 90% of the final amplitude, normal mode (ms)
     - 3.87
     - 3.60
     - 4.14
     - 4.25
   * - final gate amplitude, normal mode (mV)
     - 601
     - 569
     - 608
     - 578
   * - first clk edge, test mode (ms)
     - 4.68
     - 3.56
     - 6.15
     - 6.71
   * - 90% of the final amplitude, test mode (ms)
     - 7.70
     - 6.41
     - 9.23
     - 9.79
   * - final gate amplitude, test mode (mV)
     - 225
     - 216
     - 222
     - 210

.. image:: picxo_startup.png

Self-test
---------

picxo_selftest is a small synthesised block on the tester's clock (tck, 1 MHz). It drops
the core to 0.4 times its current, waits for the crystal to settle there, and counts the
clock over 16 tck periods. A core that cannot sustain in test mode does not stop at once,
because the crystal keeps ringing on its stored energy, so the wait is long enough for
such a core to fall silent before the count.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - tck
     - input
     - tester clock, 1 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released on tck
   * - start
     - input
     - a rising edge starts a run (synchronised to tck)
   * - clk_xo
     - input
     - PICXO's clk
   * - test_mode
     - output
     - to PICXO's test pin, high during a run
   * - done
     - output
     - high once a run has ended, until the next start or reset
   * - pass
     - output
     - high when the run that ended counted 254 to 258 clk_xo edges

A run goes as follows:

1. A rising start raises test_mode and clears done, pass and the count.
2. The block waits 2^16 tck periods (65.5 ms). The production crystal needs up to
   11.4 ms to settle at its test-mode amplitude after a start from rest (model, table
   above). A core whose test-mode negative resistance is below the crystal's Rm keeps
   clocking while its envelope decays with the time constant 2 Lm / (Rm - Rneg), which
   is 12 ms at 55 ohm.
3. A window of exactly 16 tck periods opens. It crosses into clk_xo through a two-stage
   synchroniser, and clk_xo's rising edges are counted into a 9-bit counter that
   saturates at 511, so a clock at twice the frequency can never wrap into the pass band.
4. The opening and the closing of the window are each acknowledged back to tck. If the
   opening is not acknowledged within 4 tck periods, the run ends with pass low. After
   the close, the count is read once its acknowledgement arrives (or after 4 tck periods,
   with pass low).
5. test_mode falls, done rises, and pass shows whether the count was 254 to 258.

A run takes about 65.6 ms. Through the stock OpenROAD flow on sky130hd the block has
258 cells, 75 of them taps, in a die of 87.5 by 87.5 um (flow bench).

The test screens the core's negative resistance in test mode against the crystal's
motional resistance. With the production crystal (Rm 60 ohm, Lm 29.8 mH), a part that
enters the test ringing at its normal-mode amplitude passes when its small-signal
test-mode Rneg is at least the figure below (screen run of the selftest bench, 37 model
parts on one picxo_selftest, model at tt).

.. list-table::
   :header-rows: 1

   * - Slicer threshold
     - Test-mode Rneg that passes (ohm)
     - Same part in normal mode (ohm)
   * - 10 mV
     - 59.9
     - 163
   * - 11.58 mV (the model's slicer at tt)
     - 60.2
     - 163
   * - 30 mV
     - 63.6
     - 171

A higher slicer threshold moves the screen up, so the lowest threshold is the loosest
case; the slicer's threshold is 7.6 to 22.9 mV over the corners. A part that passes has
at least about 163 ohm of negative resistance in normal mode, 2.7 times Rm. That is about half of the 300 ohm that the specification asks at
every corner, so the self-test finds a core that has lost most of its margin, not one
that only misses the rneg row. In the model the normal-mode Rneg is 2.7 times the
test-mode one near the screen and 2.3 times at the nominal current (389 against 169
ohm), because Rneg does not scale in proportion to the core's transconductance. On the
transistors, the rneg bench with test high gives 155.1 to 223.8 ohm over the corners,
against 353.8 to 464.7 ohm with test low (own row rneg_test, at least 90 ohm), so the
transistor circuit sits at 2.6 times the screen or more. The selftest bench's weak
parts all fail:

.. list-table::
   :header-rows: 1

   * - Part
     - Test-mode Rneg (ohm)
     - Normal-mode Rneg (ohm)
     - At the test edge (mV)
     - At the window (mV)
     - Result
   * - weak_core_30
     - 30.5
     - 94.3
     - 101.9
     - below 0.001
     - fails
   * - weak_core_48
     - 48.0
     - 135.2
     - 165.5
     - 0.00012
     - fails
   * - weak_core_55
     - 55.0
     - 151.3
     - 189.1
     - 0.16
     - fails

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate. The model
applies Leeson's expression at each corner's steady amplitude with the production
crystal:

.. math::

   \mathcal{L}(f_m) = 10 \log_{10}\left[\frac{F k T}{2 P_s}
   \left(1 + \left(\frac{f_0}{2 Q_L f_m}\right)^2\right)
   \left(1 + \frac{f_c}{f_m}\right)\right]

Here P_s is the power in the motional resistance and Q_L the crystal's Q loaded by the
core's own losses. F is the core's noise factor: the open-circuit noise at xg at 16 MHz,
which sits in series with the motional arm, added to Rm's own 4kT Rm, over 4kT Rm. f_c is
the flicker corner of the core current with the bias loop closed, where a fit of a white
and a 1/f part between 10 Hz and the spectrum's lowest point meets. Both come from .noise
runs in the model bench. The thermal floor is the same expression with F = 1 and no
flicker term. The table is the model bench of the sign-off run of commit 1a98ff2;
the estimate sits 4.9 to 5.5 dB above the floor at every corner.

.. list-table::
   :header-rows: 1

   * - Model bench, Q 50,000 crystal
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
   * - noise factor F (dB)
     - 4.87
     - 5.02
     - 4.66
     - 4.47
   * - flicker corner f_c (Hz)
     - 94
     - 114
     - 94
     - 95
   * - power in the crystal (uW)
     - 1.01
     - 0.96
     - 0.97
     - 0.88
   * - loaded Q
     - 38,900
     - 39,600
     - 37,700
     - 37,800
   * - thermal floor at 1 kHz (dBc/Hz)
     - -146.7
     - -147.6
     - -145.8
     - -145.3
   * - phase noise at 1 kHz, estimate (dBc/Hz)
     - -141.4
     - -142.1
     - -140.7
     - -140.5

Integration
-----------

**Crystal.** Connect a 16 MHz fundamental crystal from xg to ground, close to the pad.
The design assumes 60 ohm of motional resistance and C0 of 2 pF for crystal, package and
pad together; the negative resistance is stated with that C0 included. A larger C0 lowers
the negative resistance, so keep the xg trace short and away from clk. Load capacitors
are not needed, because C1 and C2 are on chip, and the macro has no frequency trim.

**ibias.** Drive 1.0 uA into ibias from the host's reference. The pin is the gate and
drain of an NMOS diode to vss, so the source must reach one gate-source voltage above
ground. Every current in the macro scales with it. ibias may arrive after the supply;
the clock was steady within 39 to 47 us of ibias (``make review-startup``, see
Start-up).

**test.** Tie test low in normal use, or drive it from picxo_selftest's test_mode. It is a
CMOS input to the mirror's switches and must not float. After a test edge the
fast-settle switch stays closed 63 to 105 us past the window comparator's balance, and
150 us after the edge the filtered reference is within 1 mV of its new value with the
switch open (own rows test_edge_residual and filter_residual_match). While the crystal
rings, M1's gate-drain voltage stays below 1.95 V through the edge (own row
test_edge_vgd).

**clk.** clk drives at most 50 fF. It rests low while the crystal is still, and its duty
cycle is 48.9 to 52.3% with the production crystal (clock bench, both modes).

**amp and amp_ref.** Read the difference with a high-impedance input (a comparator or an
ADC buffer). At the normal-mode amplitude (543 to 586 mV with the Q 1,000 crystal) amp
minus amp_ref is 0.55 to 0.62 of the peak gate amplitude (row detector_transfer). The
ratio falls at lower amplitudes (0.23 at 92.5 mV at tt, detector bench), so in test mode,
near 210 to 225 mV of gate amplitude, take the amplitude from the detector curve below,
not from that ratio.

Curves
------

Each plot is drawn by ``tools/datasheet_plots.py`` from the runs of ``make curves``
(extracted core, four corners, and the model for the start-up); ``make plots`` redraws
them.

Negative resistance against frequency (C0 of 2 pF included), AC analysis:

.. image:: picxo_rneg.png

Gain and phase of the bias loop, broken at vctl:

.. image:: picxo_loop.png

Core current noise with the loop closed and opened, .noise estimate:

.. image:: picxo_noise.png

Detector transfer, amp minus amp_ref against the peak amplitude at xg (schematic of the
detector, xg driven through 2 kohm and 2 pF):

.. image:: picxo_detector.png

Layout
------

picxo_colpitts (140.3 by 155.0 um) and picxo_bias_loop (467.1 by 226.4 um) are drawn by
the Magic scripts under layout/ and pass DRC and LVS in their own sign-off
configurations. The mirror, detector and slicer are not drawn yet. The pictures are
generated from the GDS by ``tools/layout_png.py``.

.. image:: picxo_colpitts.png

.. image:: picxo_bias_loop.png

Unmet figures
-------------

None: every row meets its limit in the sign-off run of commit 1a98ff2. The noise cut of
the bias loop, pending until commit 023ac3e, is met by the amplifier's redesign for noise;
its eight recorded attempts are in the design notes ("Recorded attempts at missed rows")
and the share of each device in the closed-loop noise is in the design review. The
tuning array for pulling, which the specification announces as later work, is not built
yet and stands on the pending list.
