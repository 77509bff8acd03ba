Design notes
============

Each failure met while the core was built and drawn, with its cause and its fix, and each
recorded attempt at a row that is still missed. Where a figure names a bench or a make
target, it comes from that run; the others come from single-corner runs made while
designing, whose decks are not kept. Figures before the section on drawing come from the
schematic; the rest say whether they come from the schematic or the extracted core.

Simulator and kit
-----------------

**The p-well diode stalls the operating point.** M1 sits in its own p-well, and the
kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` put between xs and vdd made every
operating point of the core fail at tt (gmin and source stepping both gave up). The
junction is now an estimated 100 fF capacitor (600 um2 of well, 100 um of edge), which
is what it is at 16 MHz. It goes when the core is drawn and extracted.

**res_xhigh_po on a node that is floating at dc.** The compensation resistor Rz sits
between o1 and the integrator capacitor, so its far node has no dc path but Rz. At
ss_cold the operating point overflowed in the resistor's voltage-coefficient expression
(``2.98e+158 out of range for ^``). Rz is res_high_po now; its own line capacitance is
negligible against Cc.

**nfet_01v8 at w = 0.42 um, l = 20 um has no ss model bin.** The hold-capacitor sink was
drawn at that size, and the transient at ss_cold stopped at its first time point with
"timestep too small". It is w = 1 um now. The same happened at l = 25 um in a noise
attempt; 20 um is the longest channel the kit bins.

**The filter node held a dc error at the comparator threshold.** With the fast-settle
switch in the substrate, the dc operating point put vreff 44 mV below vref (tt): the
gmin that ngspice puts across the switch's junction to vss drew current from a node that
only the pseudo-resistor feeds, and the comparator and switch settled as a regulator at
its threshold. The switch now sits in a p-well of its own tied to vreff, so every path
from vreff ends on vref, and the operating point gives vreff = vref within 2 uV.

**res_xhigh_po makes no noise in .noise.** The review's poly-noise check (``make
review-noise``, tt) gives 1.00 of 4kTR for res_high_po but 0.014 for a res_xhigh_po
segment: its body is a behavioural resistor, and only the two heads are noisy. The
loopnoise bench therefore puts a noisy twin across each Rg segment (an ideal resistor of
the body's value, shorted through a 0 V source whose current is copied across the
segment). Without it the opened-loop noise, which Rg sets, would read far too low. The
detector's and slicer's res_xhigh_po are silent too; they do not reach the core current
at 1 kHz.

**Clock periods and the time step.** The startup bench first read its periods at clk,
whose edges take well under a nanosecond, while the transient steps 2 ns. An edge fell
between two time points, and the periods scattered by 1.5% after the oscillator had
settled (tt), so no settling time could be found. The periods are now taken at s2, the
slicer node that drives the output inverter, whose edges last tens of nanoseconds. The
clock bench only counts edges, and counts them at clk.

**A repeated time point in the clock reader.** The startup run with ibias 50 us late at
ss_cold wrote one time point twice (at a breakpoint of ibias's ramp), and the edge reader
refused the file as "time does not increase". It now refuses only time that runs
backwards, and its unit tests carry both cases.

**A late ibias at ff_hot stops the transient.** The same review run at ff_hot stopped at
51 us, as ibias arrived, with "timestep too small" at vdd's branch. Its cause and the run
that went through are under "Drawing the core" below.

**MIM plate orientation in the first slicer and detector.** The first netlists took c0 as
the bottom plate. In the kit c0 is the top plate (capm) and c1 the bottom (met3). The
slicer's and detector's capacitors were turned round afterwards, so that the bottom plate
sits where their estimates and comments put it: on xg for both coupling capacitors, and on
vss for the hold, replica and bias capacitors. The bottom-plate estimates on xg (9 fF and
8 fF, about 0.15 of the plate) are pessimistic against met3's own capacitance to
substrate. The core's capacitors have their bottom plates on xs, vss and vctl.

Blocks
------

**Slicer feedback resistor.** A 10 Mohm res_xhigh_po feedback line made the self-biased
first stage ring at 1.7 MHz with no input, through the line's own capacitance. The first
cut took it down to 3 Mohm; the slicer that replaced it (below) has no such line.

**Slicer at small inputs.** The slicer's own bench gives one clk edge pair a cycle from
80 mV to 500 mV at every corner, but its duty cycle at 80 mV is 66.7% at ss_cold (47 to
52% elsewhere), because the starved first stage has only 3 to 7 uS there. With no input
it sits near mid-rail and draws 37 uA at ff_hot (8 uA at tt), which adds to the start-up
current until the crystal rings. Both were weaknesses of the first cut, and the slicer
was rebuilt for them (below).

**Mirror release glitch.** When test falls, the three off legs' gates share charge with
the ibias line, and every mirror output dips by about 60% for about 1 us (mirror bench,
every corner). The receiving blocks ride through it; it is listed here because a later
block may not.

**The amplifier's input pair loads xs.** In the third noise attempt the pair grew to
2560 um2 a side, and rneg fell from 384 to 279 ohm at tt: at 16 MHz the pair presents
3.4 pF at xs (a separate AC run of the bias loop, 3.0 to 3.7 pF over the corners), which
adds to C2. The C2 MIM is now 2.2 pF, so that the two make 5.6 pF together. The pair of
the noise redesign (1280/1.5 a side, bulk on vdd) presents 2.8 to 3.3 pF
(``make review-xg``, schematic), and C2 was left as it is.

**The pair ran out of headroom in test mode at ff_hot.** With xs at 0.23 V, the
first-stage loads at W/L 8 (standard threshold) left the pair in triode, and xs settled
58 mV above vref: ratio 0.51 against 0.44. The loads and the second-stage NMOS are LVT
now, and the window comparator's diodes too. The ratio at ff_hot is 0.414 to 0.418 over
six mismatch samples, and 0.387 to 0.418 over all 60 of the last sign-off run.

**The test-mode ratio cannot come from two operating points.** vreff is held by a
pseudo-resistor of 1e12 ohm or more, so ngspice's current tolerance leaves it anywhere
within a few hundred millivolts in a dc solution. The testmode bench therefore reads both
currents from one transient from power-up: normal mode 55 to 60 us, test raised at 60 us,
test mode 135 to 140 us. The reading includes what the fast-settle switch leaves after
the edge (0.1 mV at most).

**The window comparator left the hold half set.** While vref slewed after a test edge,
the only signal the comparator saw was the drop across the closed switch, close to its
own threshold. With small devices its mismatch moved that threshold by tens of
millivolts, the comparator outputs stopped at mid-rail, and the hold ran out 10 us after
the edge with 110 mV still left on the filter (ff_hot, one sample). The comparator's
pair, diodes and current fractions are now 10 to 40 times larger in area. The same run
went to 0.1 mV.

**Start-up at ss_cold.** With Rg of 10 Mohm and a 2 uA second stage, I0 was still zero
30 us after the supply ramp at ss_cold, and the clock settled at 98.7 us against 100. Two
causes: vctl slewed at 2 uA into the 60 pF integrator, and the gate followed through Rg's
23 us time constant. The second stage carries 6 uA now, and two LVT diodes across the
first eight Rg segments carry the gate while vctl is a threshold away from it. They pass
no current once the loop has settled. The startup row is now 42.4 us at ss_cold.

**Gate below ground after a test edge (ff_hot).** With the Q 50,000 crystal ringing at
its normal amplitude, raising test makes the loop pull the gate's dc level down while the
crystal keeps its amplitude. The testedge bench first read the gate at -0.195 V and M1's
gate-drain voltage at 2.15 V, against the 1.95 V rating, with vctl at the amplifier's
floor. M1's drain now sits one LVT diode (about 0.3 V) below the xd pin, bypassed by
20 pF. The gate still reaches -76 mV, but the gate-drain voltage peaks at 1.65 V. The
drop costs 8 ohm of rneg at ff_hot (321 to 314 ohm); with 5 pF of bypass it cost 23.

**The slicer loads xg at ff and 1.6 V.** The crossings run (``make review-crossings``)
reads rneg at 279 ohm at ff, 1.6 V, 85 C with low capacitance. The same run with the
slicer replaced by its bias load gives 325 ohm, so the slicer costs about 46 ohm there
(14 ohm at ff_hot). A smaller coupling capacitor (30 fF instead of 54 fF) left it at
276 ohm, so the loss does not come through the coupling path alone. The cause and the fix
follow.

**The test-mode ratio sat high at the fast corners.** The ratio read 0.414 to 0.422
at ff_hot because xs settled 6 mV above vref in test mode. The second-stage NMOS was
LVT at l = 1 um against the loads' l = 20 um, so o1 sat 50 mV above n1 to carry the
same current density, and in test mode (tail at 0.55 V) that left the o1 side of the pair
only 0.1 V across it (testmode bench, ff_hot). It was W/L 12 at l = 4 um, and o1 sat
within 10 mV of n1 at every corner; since the noise redesign it is undegenerated, sized
so that o1 meets n1 at the fast corners, where the pair's headroom is least (noise_cut,
attempts 7 and 8, and the note that follows this one). The same runs showed that at ss_cold the loop was
still recovering from its power-up overshoot when normal mode was read at 55 to 60 us,
which put xs 24 mV above vref and the ratio low (0.391 to 0.398). The bench now raises
test at 100 us. The ratio is then 0.402 to 0.409 over 20 samples at each of the four
corners, and 0.403 to 0.409 with the second draw (seed 7) at ff_hot (schematic,
testmode bench). The rest of the offset from 0.400 is the Iref mirror, whose output
device sees 0.34 V more across it in test mode.

**The pair left saturation with test high at a crossing.** With test high, xs and vreff
sit at 0.24 to 0.32 V and the pair's tail one source-gate voltage above them. The loads'
53 kohm dropped about 0.21 V (4 uA each), more with high resistors, and held n1 up, so at ff, 1.6 V, 85 C
with high passives the input device on xs had 3.6 to 48 mV across it (testmode, 20
samples, extracted core of commit d0d7462). The first stage lost its gain and the
test-mode ratio read 0.217 to 0.391, 6 of 20 below 0.36. The four locked corners passed,
because ff there has low passives. At the kit's fs corner at 85 C the same state went
further: with test high the loop settled with M1 nearly off (0.02 uA of core current at
fs, 1.6 V, high passives and 0.35 uA at fs, 1.8 V, typical passives; testhold, schematic).

The degeneration is now two 27.5 um units a side (26 kohm, about 0.1 V), and the second
stage 32/4 instead of 8/4, so that o1 follows n1 down. A sweep on the schematic
(testhold, nominal devices, the four corners, the ff crossing and fs at 1.6 V with high
passives) gave, for the o1 side at ff_hot_low_supply, 46 mV with 8/4 (ratio 0.435),
102 mV with 16/4, 126 mV with 24/4 and 146 mV with 32/4. With 32/4 o1 sits within 40 mV
of n1 at every corner and mode, both sides of the pair have 0.146 V or more at the
corners and the ff crossing and 0.085 V at fs, and the amplifier's gain with Iref at
0.4 uA (bias_loop_gain) went from 46.4 to 68.6 dB at ff_hot_low_supply. Units of 36 um
with 16/4 left the xs side 41 mV at fs. The loads' larger noise share costs 0.2 dB of
noise_cut (design review, Noise of the closed bias loop). The own rows
test_ratio_crossing (signoff/picxo_crossings.toml) and amp_dc_gain_test hold the case; on
the extracted core, fs at 85 C now reads a ratio of 0.400 at 1.6 V with high passives and
0.403 at 1.8 V, and a power-up with test high there runs at 5.7 and 5.8 uA (scratch
runs).

**Crossings and a late ibias on the present amplifier.** ``make review-crossings`` and
``make review-startup`` were run again on the circuits of commit 1a98ff2 (extracted
core, the crossings now with test high too). Every crossing keeps rneg above 300 ohm and
the test-high figure above 90 ohm over the whole ibias sweep; the least is at ss, 1.6 V,
85 C with high passives:

.. list-table::
   :header-rows: 1

   * - Crossing (rneg bench)
     - rneg at ibias 0.9, 1.0, 1.1 uA (ohm)
     - test high (ohm)
   * - ff, 1.95 V, 85 C, low R, high C
     - 332.6, 361.9, 389.5
     - 139.1, 154.6, 169.8
   * - ss, 1.6 V, -40 C, high R, low C
     - 433.3, 460.5, 483.5
     - 210.4, 231.1, 251.0
   * - tt, 1.8 V, -40 C, high R, low C
     - 448.7, 476.5, 500.7
     - 219.1, 240.4, 260.9
   * - ff, 1.6 V, 85 C, low passives
     - 326.5, 353.8, 379.1
     - 139.9, 155.1, 170.1
   * - ff, 1.95 V, 85 C, high passives
     - 335.3, 364.0, 391.0
     - 143.5, 159.0, 174.2
   * - ff, 1.6 V, 85 C, high passives
     - 322.4, 349.9, 375.3
     - 137.9, 152.9, 167.7
   * - ss, 1.6 V, 85 C, high passives
     - 316.4, 343.4, 368.1
     - 135.8, 150.6, 165.2

The kicks (35 to 45 us window, drift over the last 10 us in brackets) read 509.5,
552.2 and 594.4 mV at ss, -40 C, high R, low C for ibias of 0.9, 1.0 and 1.1 uA
(-0.97, 0.21, 0.73%); 536.5, 583.0 and 629.5 mV at tt, -40 C, high R, low C (-0.79,
0.24, 0.70%); 556.6 mV at ff, 1.6 V, 85 C, low passives (-0.28%) and 591.9 mV at ff,
1.95 V, 85 C, high passives (0.57%), where the amplitude is still rising and sits near the
600 mV ceiling as before the change (592.5 mV in the same window on the circuit of
d0d7462). At the nominal ibias every crossing stays within 200 to 600 mV; with 10% more
ibias, which the specification does not allow, the tt cold crossing passes 600 mV.

With ibias 50 us after the supply ramp the clock is steady 39.0 us after ibias at tt,
46.5 at ss_cold, 42.6 at ff_hot and 47.0 at ff_hot_low_supply (89.0 to 97.0 us from the
ramp), with I0 at 14.41, 10.18, 14.57 and 14.38 uA 30 us after ibias. The run now
completes at ff_hot_low_supply as well. The startup bench runs 55 us past ibias and
reads its currents from ibias, so that a late ibias gets the same windows; before this,
its 55 us run ended 5 us after a late ibias and the review target had no clock to read.

**The slicer's first stage looked inductive at xg.** An AC run of each block's
admittance at xg at 16 MHz (``make review-xg``, xg_load bench, schematic) put the first
cut's slicer at rest at 3.77 uS at ff_hot_low_supply, against 0.64 uS for the Rg line and
0.38 uS for the detector. Its resistor-fed inverter had its full gain at mid-rail, and
through the feedback resistor and the stage's own output pole its input turned inductive
(-1.7 fF), so the coupling capacitor in series neared a series resonance. The new slicer
starves its first stage on both sides with their rails held by plates, and biases it
through a tee (1.5 Mohm to a plate, 100 kohm to the output), so the input sees the long
arm alone and no Miller feedback. It presents 0.23 uS and 18 fF at the same corner
(slicer_rest bench, 0.22 to 0.28 uS over the four corners). A second copy of the stage,
coupled from the first, undoes the first one's duty error, and a comparator with a
deliberate offset parks clk low with no input. At rest the slicer now draws 9.5 to
11.3 uA (slicer_rest bench, four corners), against 37 uA more than tt at ff_hot before.

**The slicer's duty cycle under mismatch.** The first comparator drove the output pair
directly. Over 20 mismatch samples at ss_cold its duty cycle at 200 mV read 41.9 to
55.1% (slicer_match bench, sigma 3.5%). Probing one sample stage by stage put 4 points
of it in the comparator and 3 in the output pair: s2's slow edges (a 1 uA tail into
0.5/0.5 mirrors) met the output pair's threshold mismatch. Making the pair larger made
it worse (34.6% in that sample), because it slowed s2 further. The comparator's loads and
mirrors are 1/1 now with a 2 uA tail, and a minimum inverter buffers s2, so the same
sample reads 50.9% and the 20 samples 45.2 to 51.1% (sigma 1.45%). The tail at 1 uA left
one sample at 42.4%, so it stays at 2 uA, which costs about 3 uA at every corner.

**The slicer's rest state rested on one sigma.** The comparator's pair was 25% wider on
the square side, which was meant to park s2 and clk low with no input. Measured by
ramping a current into mean2 until s2 switched (a scratch deck outside the project,
schematic, tt, 20 samples), that offset was 12.5 mV on average with a sigma of 8.9 mV,
and samples ran from -4.8 to 30.3 mV. About 7 mV of the sigma came from the pair and
5 mV from the loads and mirrors. In slicer_rest at tt (20 samples, schematic) the sample
at 1.1 mV chattered at about 12 MHz (98 clk edges in 4 us, 20.0 uA), and the sample at
-0.6 mV drew 18.3 uA.

The pair is now built from one unit (LVT, w = 2 um, l = 0.5 um): twelve on the mean2
side and four on the square side, so s2 goes high only when square is n UT ln 3 (about
40 mV) above its own mean. The offset is PTAT and is least at ss_cold, at 38.5 mV on
average with a sigma of 4.6 mV (31.5 to 48.2 mV, same deck). It took four attempts,
each judged by that deck's offset and by the duty at 200 mV of a nominal run:

* 2 to 1 with the wide side on square: 22.1 mV with a sigma of 7.5 mV at ss_cold, only
  2.9 sigma.
* The same with the loads and mirrors at w = 2 um, l = 2 um: sigma 4.7 mV at tt, but the
  slower sense and flip nodes put the duty at 55.9% at ss_cold.
* 3 to 1 with the wide side on square: enough offset, but its 12 um2 of gate on square
  slowed the stage, and the duty fell to 46.8% at ff_hot_low_supply. A wider buffer NMOS
  brought that only to 47.4%.
* 3 to 1 with the wide side on the mean2 plate (the inputs swapped, so that the polarity
  still parks clk low): duty 49.1 to 51.2% over the four corners.

With that pair, slicer_rest gives no clk edge, clk at rest below 1 uV, s1 steady within
0.1 uV and 7.8 to 13.3 uA over 20 samples at each of the four corners. The duty at
200 mV is 46.7 to 52.3% (slicer_match, 20 samples a corner, against 45.6 to 52.4%
before). The load at xg is unchanged (14.2 to 14.4 fF at tt). The cost is the smallest
gate amplitude that gives a steady clock, which rose from 4.0 mV to 7.6 to 22.9 mV
(ss_cold to ff_hot_low_supply, nominal ramp run), and the duty at 80 mV, now 43.5% at
ff_hot_low_supply (slicer bench). These figures come from runs while designing; the
sign-off figures are in the datasheet.

Drawing the core
----------------

**Fingers and latch-up.** The amplifier's pair and loads were first drawn with 40 um
fingers. The middle of each diffusion then lay more than 15 um from a tap, which the
kit's latch-up rules (LU.2, LU.3) refuse. Both are drawn with 20 um fingers between tap
lines now, in ABBA rows with a dummy at each end.

**The Rg line capacitance was counted twice.** The first schematic put an estimated
22 fF at each Rg node. The kit's res_xhigh_po model already places about 21 fF of each
segment's capacitance to the substrate at its two ends (tt), so the line carried twice
its capacitance and the loop's phase margin read about 10 degrees low (67 to 69 degrees
against 78 to 79 degrees without the estimates, loop bench, tt and ss_cold). The
estimates are gone with the other wire loads, which extraction now gives.

**Magic counts part of each MIM twice.** A lone 28.8 um MIM unit extracted on its own
gains 72.9 fF between its plates (4.4%), and a 20 um unit 35.8 fF: metal4 over metal3
across the plate is counted on top of the device. C1, C2, Cf, Cc and the hold therefore
read 2 to 4.5% high in every extracted run, which makes the extracted negative
resistance slightly pessimistic. It is left as extracted.

**The p-well junctions are capacitance only.** Magic does not extract the p-well to
deep n-well junction of M1, the drain-drop device or the start-up diodes as a device,
only as capacitance to vdd (xs 29.6 fF, drain 14.4 fF, rg8 11.3 fF, vctl 10.5 fF). The
schematic shows no diode there either, so LVS compares like with like.

**The pair's well loads xs.** The extracted bias loop puts 1.22 pF on the pair's tail,
mostly the n-well junction of the 2 x 2560 um2 pair, against an estimate of 20 fF. With
the extra routing at xg and xs, the whole circuit's rneg at ff_hot_low_supply falls from
302.9 ohm on the schematic to 271.0 ohm on the extracted core (rneg bench, old slicer),
and the kicked amplitude at ss_cold from 557 to 506 mV (kick bench). Since the noise
redesign the pair's well sits on vdd, so that junction no longer loads the tail.

**The bias loop redrawn for the quieter amplifier.** The pair is sixteen units of four
20 um fingers a side, in four rows of A B B A A B B A (rows 1 and 4) and B A A B B A A B
(rows 2 and 3) with a dummy finger at each end, in an n-well on vdd with a tap line
between rows. The loads' sources are now two nets (sa, sb), so A and B can't share a
strip: the A units take rows 1 and 4, the B units rows 2 and 3, a common centroid by
rows. The degeneration is one res_high_po_0p69 array of six 27.5 um units, dummy, xrd1,
xrd2, xrd2, xrd1, dummy, each pair joined at its top. The
dummies of the pair (channel on tail, bulk on vdd) and of the loads (channel on sa or
sb) have their three channel terminals on one net, so LVS leaves them out as it does the
resistor dummies; the extracted netlist keeps them, with their capacitance.

**Too many tracks between the amplifier rows.** The first redraw had eleven tracks in
each channel between the rows (every net of both sides in every channel), which put the
tap lines 30.8 um apart: DRC found 38 pair fingers more than 15 um from an n-tap
(LU.3). Each channel now holds only the nets of the rows on either side (eight tracks
and the tap), and a B row's gates land on n1's track in the channel above, among the
strip tracks; the taps stand 29.2 um apart.

**Dummy pads strapped short of their contact.** The metal1 straps from the resistor
dummies' pads to the guard ring stopped at the ring contact's centre, so DRC found the
contact without metal1 enclosure (m1.4, m1.5, met1.4). The straps now run 0.145 um past
it.

**The hold released the filter while the loop was still slewing.** The hold_start bench
found a residual of 2.7 to 4.1 mV between the filtered and unfiltered vref at ss_cold
110 us after power-up (0.2 to 0.4 mV elsewhere). The loop at ss_cold overshoots after
power-up and xs still rises at 13 V/ms when the comparator balances. The pair's gate
capacitance couples that ramp into vref through the closed switch (about 35 nA), and the
hold let go 45 us after the ramp with the coupled offset stored on the filter. The hold's
sink now carries 0.05 uA (xnb0 twice as wide), so the switch opens about 115 us after
the ramp at ss_cold on the extracted core, after the loop has settled; the residual there
is 0.11 mV (hold_start bench, extracted core).

**The late-ibias run at ff_hot.** The run with ibias 50 us after the supply stopped at
51.0 us with "timestep too small" at vdd's branch, on the first cut's cells. That time
is the breakpoint where ibias's ramp ends, while the old slicer's first stage woke (its
nodes moved fastest there). The cause was not isolated further: the same run on the
drawable schematic (fixed-width resistors, MIM arrays) completed with no other change,
and with the extracted core and the new slicer ``make review-startup`` completed at all
four corners. After the slicer's and detector's capacitance mend (below) the same run
stopped again, now at ff_hot_low_supply, at 51.0 us with "timestep too small" at the
core's supply branch (vxd). Its deck, run by hand with nothing else changed, stopped at
the same point; it completed with a 1 ns maximum step, with Gear integration, with a
2 us ibias ramp, and when the run ended at 53 us. The three complete 120 us runs agree
on I0 80 us after the ramp (14.45 uA in each) and within 0.4% at the end, so we take the
stop as the trapezoidal solver's at the ramp's corner, not as an event in the circuit;
the solver's failure itself was not explained. On the circuits of commit 1a98ff2 the
same target completes at every corner (Crossings and a late ibias on the present
amplifier). With the 1 ns step the clock is steady
59.0 us after ibias at ff_hot_low_supply; the review run gives 40.3 us at tt, 49.2 us at
ss_cold and 54.8 us at ff_hot (90.3 to 109.0 us from the supply ramp), with I0 at 14.4 to
14.6 uA 30 us after ibias except at ss_cold (9.9 uA).

Model and self-test
-------------------

**The slicer's and detector's poly capacitance was counted twice.** Both schematics
put an estimate of each res_xhigh_po strip's capacitance at its ends (0.1 to 0.15 fF/um),
and the detector's comment said that the kit model had none. The kit's model of
res_xhigh_po does carry it, through its res_po parasitic at both ends, as the Rg line
had already shown. The estimates are gone, and only wire estimates are left. With the
loss at the detector's gate lower, the detector reads more of the gate amplitude (303.6
against 270.6 mV at tt, model bench), the model's amplitude error at tt rose from 2.6 to
3.1%, and rneg at ff_hot_low_supply rose from 322.7 to 325.0 ohm (rneg bench). The
model's defaults follow the new tt parameters.

**The weak part clocked through the window.** The release run after the capacitance
mend reported two selftest_bench failures: the weak_core case passed in both simulators
(count 256), and with it the window_15 fault was caught by a bench that already failed.
The weak part had 5 uA of core current, so its small-signal Rneg in test mode (2 uA) was
48 ohm, only 12 ohm short of Rm. Its envelope in the model fell from about 173 mV over the 2^14 tck
wait and still held 3.8 mV at the window, above the slicer threshold, which had
fallen from 4.77 to 3.62 mV with the lower loss at the slicer's input. A part that
short of margin would ring through a production tester too. The weak part now has
3.5 uA: 94 ohm in normal mode and 30 ohm in test mode, so its 102 mV falls to 0.024 mV
over the wait (the model alone, run by hand in Icarus, outside CI). The bench reads 0 failures with the weak part failing, and
10 with the window_15 fault applied (selftest bench, Icarus and Verilator).

**The tck side released reset with no synchroniser.** The first RTL cleared the
sequencer straight from rst_n and released it on whatever tck edge followed, so a tester
that let go of rst_n close to a rising tck could leave part of the state machine in
reset and part out of it. The flow's constraints had to ask the tester to release rst_n
away from tck. rst_n now goes through a two-flop release synchroniser on tck, as the
count side already did on clk_xo, and the constraint is gone (reset and selftest benches,
flow bench: 17.08 ns of setup slack and 0.089 ns of hold slack).

**The self-test passed cores that could not sustain in test mode.** When test rises on
a ringing crystal, a core whose test-mode Rneg is below Rm does not stop at once. Its
envelope decays with 2 Lm / (Rm - Rneg), 12 ms at 55 ohm and 5 ms at 48 ohm with the
production crystal. With the 2^14 tck wait the model still clocked every part above
49.9 ohm of test-mode Rneg at the window, and moving the weak part from 48 to 30 ohm
had made the bench pass without closing that gap. The wait is now 2^16 tck (65.5 ms).
The selftest bench has three weak parts, each entering the test at its settled
normal-mode amplitude, with 30.5, 48.0 and 55.0 ohm of small-signal test-mode Rneg (I0
of 3.5, 4.837 and 5.374 uA). All three fail, and the 55 ohm part has 0.16 mV left when
the window opens, against the slicer's 3.62 mV (11.58 mV since the slicer's rest repair). With the old wait the same bench lists
weak_core_55 as a miss (count 256, 10.4 mV at the window). A screen run over 37 model
parts, now part of the selftest bench, puts the boundary at 58.4 ohm in test mode, or
159 ohm in normal mode, at the 3.62 mV threshold, and at 60.2 and 163 ohm at 11.58 mV
(own row selftest_screen, at least 55 ohm). A 2^17 tck wait would move it only to 59.5 ohm for twice the
test time, so we kept 2^16. The old-wait and 2^17 figures come from the same
testbenches with the timer changed, run by hand outside CI; the rest are from the
selftest bench in Icarus and Verilator, model at tt. The flow bench closes with 16.86 ns
of setup slack, 0.079 ns of hold slack and no route violations (258 cells, 87.5 by
87.5 um).

**The Leeson estimate sat below the thermal floor.** The first estimate took the
closed-loop core current noise at 1 kHz as if it sat beside the carrier and left out
the white noise at 16 MHz, so its noise factor was below one. At ff_hot_low_supply it
gave -145.0 dBc/Hz with 0.714 uW in the crystal, while kT / (2 Ps) alone is -144.6
dBc/Hz. The model now applies Leeson's expression with a noise factor F and a flicker
corner fc, both taken from .noise by the model bench. F counts the open-circuit noise at
xg at 16 MHz, which sits in series with the motional arm, against Rm's own 4kT Rm. At tt
that noise is 1.41 nV/rtHz against 1.00 nV/rtHz for Rm, so F is 4.8 dB. M1's channel
noise is 81% of it and the Rg segments nearest the gate most of the rest. We take M1 at
its operating point because the cycle mean of an exponential device's transconductance
equals its small-signal value at the held current. fc is where the 1/f part of the
closed-loop core current noise meets its white part, from a fit of W + K/f between
10 Hz and the spectrum's lowest point near 2.5 kHz; below 10 Hz the spectrum falls
faster than 1/f at ff_hot. fc comes out at 149 to 159 Hz, and the estimate sits 4.8 to
6.0 dB above the floor (model bench, four corners, while designing).

**The model bench took 200 s of simulation a corner.** It cost about 196 CPU-seconds of
ngspice at tt with reltol = 1e-4, 161 s of it the kick. Now it costs 84 to 91 s a
corner: the kick runs 20 us instead of 24 us with its envelope fit from 8 us, and at the
default tolerance it reads 0.16% more amplitude than at 1e-4 (12 us runs at tt). The
slicer's ramp starts from its operating point at 1 us. We also tried starting the kick
at the model's amplitude, with a behavioural source carrying the rectified share of the
core current so that the bias loop would start at its oscillating point. The envelope
then relaxes with the crystal's own 2 Lm / Rm of about 20 us, and the loop's remaining
bias error adds a slow drift; two short probes pointed at 532.9 mV against about 525 mV
at tt, so the approach was dropped. The test-mode ratio that the model takes is also
printed by a bench of its own (model_ratio, the operating points alone, 12 s a corner),
so that the planted mirror fault reruns that and not the whole bench.

**The model's amplitude sits 2 to 3% above the transistors'.** At every corner the model
bench puts the model's steady gate amplitude 2.1 to 3.1% above the transistor run's (for
example 541.1 against 525.0 mV at tt, model bench in the release run). The describing function takes M1 as
an exponential device at its operating point's n UT. We expect the current peaks at
500 mV to reach moderate inversion, where the fundamental grows more slowly, but no run
has isolated that. The figure is left as it is, because the row allows 10% and any
correction would be fitted to the comparison.

Benches and CI time
-------------------

**The residual rows read while the switch was still closed.** The testedge bench read the
filter's residual 32 us after the test edge and the testmode bench 80 us after it, but
the hold (0.05 uA into 4 pF) keeps the fast-settle switch closed 59 to 106 us past the
window comparator's balance. Both rows therefore read a closed switch and could not
see the filter's own residual, or a comparator whose mismatch held the switch for good.
Both now read 150 to 160 us after the edge, with no crystal so that the run stays short:
testmode with mismatch and testhold with nominal devices, which share one circuit and one
set of readings (benches/test_edge.inc). Each prints the switch gate where it reads and
the hold time, and own rows bound the gate as hold_start does. At ss_cold, testhold puts
the switch open 99.8 us after the edge (88.0 us after balance) and reads 0.075 mV with
15 uV on the switch gate (single-corner run while designing). In the fresh-clone CI run
of commit 5616655 the switch opens 68 to 119 us after the edge over 20 samples at four
corners, the residual is 0.059 to 0.138 mV and the switch gate 0.22 mV at most.

**The normal-mode current was read with the switch closed.** Printing the switch gate
beside every reading showed it at 1.8 V and 1.6 V (closed) over 95 to 100 us at tt and
ss_cold, where testmode read the normal-mode current for test_ratio: the hold after
power-up was still running. The error is only the filter's residual, well under 0.1% of
the current, but the reading did not stand in the state that the row names. The test
edge now comes at 180 us, normal mode is read over 170 to 180 us and test mode over 330
to 340 us, and switch_v, which two rows bound, is the gate's largest value over both
readings. The switch opens 93 to 117 us after power-up (testmode, tt and ss_cold, four
samples each, while designing), and test_ratio at ss_cold moved from 0.407 to 0.408 at
most.

**CI outgrew a two-core machine.** The fresh-clone run of commit 4d606fa took 217
CPU-minutes of ngspice analysis, most of it in four whole-circuit transients at a 2 ns
step (kick 3173 s, startup 2393 s, testedge 1907 s and clock 1522 s over their corners),
and the model bench ran twice, once more for the planted mirror fault. Earlier CI runs
had taken about half as long on the same benches (kick 1885 s, startup 1375 s at commit
ca250e0) with no change to their circuits, and we did not find out why. The changes,
each checked at one corner while designing:

* A relative tolerance of 1e-4 was set for every simulation. It is now set only in the
  decks that read a fraction of a millivolt on a 0.3 V node (testmode, testhold and
  hold_start). With the default, the old kick deck at tt reads 523.05 mV against
  523.9 mV and takes 345 s against 793 s.
* The kick put 1 pC into the gate. That pushed the gate's mean up by 0.3 V, the
  oscillation fell to 9.5 mV within 10 us and then built up again over 100 us, so the
  old run read an amplitude still rising 0.2% in its last 10 us. The Q 1,000 crystal is
  now released with 130 uA in its motional arm and the gate left alone. The amplitude
  still settles with the bias loop (about 15 us at tt, 20 us at ss_cold), and the bench
  reads it over 60 to 70 us. A new own row, kick_settled, bounds its change from the
  10 us before to 1%. At ss_cold, the slowest corner, it moves 0.24% in those 10 us,
  which with a 20 us time constant leaves about 0.6% still to come (549.98 mV read).
* The benches with no crystal (testmode, testhold, hold_start) take 500 ns as their
  largest step. The testhold figures at ss_cold agree with the 100 ns run to four digits,
  in half the time.
* startup stops at 70 us (its clock is steady by 51.2 us at ff_hot_low_supply with the
  new slicer) and reads its last I0 over 60 to 70 us. testedge raises test at 10 us and
  stops 40 us after the edge. Its gate-drain peak comes 22 to 27 us after the edge, and
  the deck fails if the peak falls in the last 8 us of its window. The clock bench counts
  from 2 to 18 us, since the crystal starts at its amplitude and clk is regular from the
  first microsecond, and reads the supply current over 10 to 18 us. The supply bench lost
  its copy with no crystal; the current at rest is in the model bench's operating point.
* slicer_match summed the time clk spent high at a 0.2 ns step. clock_edges.py now reads
  its duty cycle from interpolated edges over 32 whole cycles at a 0.5 ns step, within
  0.1 point of the old figure in four samples at ff_hot_low_supply, in 40% of the time.
* The model bench's kick runs 20 us with its envelope fitted (see Model and self-test),
  and the mirror fault reruns model_ratio, the operating points alone, instead of the
  whole bench.

The fresh-clone CI run of commit 4f73dff (2026-12-25, 8 cores) gave the figures below,
read from its build folder by tools/analysis_time.py once that was mended to find the
faults' copies. The run's own print, 90.5 CPU-minutes, had left out the 55 s of fault
reruns, which sit one folder deeper than the report looked.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Analysis time (s)
   * - kick
     - 4
     - 1085
   * - slicer_match
     - 80
     - 690
   * - testedge
     - 4
     - 645
   * - startup
     - 4
     - 608
   * - testmode
     - 80
     - 552
   * - clock (with clock_test)
     - 8
     - 537
   * - model
     - 4
     - 420
   * - detector_match
     - 80
     - 392
   * - slicer_rest
     - 80
     - 198
   * - supply
     - 1
     - 95
   * - hold_start
     - 4
     - 70
   * - model_ratio, and its rerun under the mirror fault
     - 8
     - 94
   * - rneg with rneg_test, and its rerun under the Rref fault
     - 12
     - 37
   * - loop, loopnoise, testhold, bias_loop_gain, colpitts_divider
     - 20
     - 62

That is 5483 s, or 91.4 CPU-minutes, against 100. The fresh-clone run of commit dc9ff02,
with the mended report and the same figures to the last digit, printed 5136 s (85.6
CPU-minutes), so the same work varies by about 7% from run to run on this machine. The run took 19 minutes of wall time; the selftest
bench, now about 6 minutes with its screen, runs no ngspice.

**The CPU total depends on how many runs share the machine.** The fresh-clone run of
commit 5616655 (2026-12-25, on the next session's machine, 8 cores, 40 minutes of wall
time) printed 11672 s, 194.5 CPU-minutes, with every figure of the sign-off equal to
dc9ff02's or within the mismatch draw; every bench took 1.5 to 2.4 times its former CPU
time (kick 2612 s, startup 1402 s, testedge 1390 s, clock 1299 s). The same rneg run at
tt, alone and with copies beside it, read 3.6 s of analysis alone, 3.7 s in two, 4.3 s
in four and 5.9 s in eight: this machine's cores share what a run needs, and CPU time
grows with the runs beside it. ``make signoff`` was then given two cores for a run
(commit 70c6523), but the long benches did not get cheaper: in the fresh-clone run of
commit 8e81625 at two runs at a time, the supply bench took 183.4 s against 184.3 s at
eight, and rneg 6.4 to 10.1 s a run against 7.9 s. The machine, not the crowding,
doubles the time, so the two-core limit was taken back (it would have kept CI near its
120 minutes of wall time). The 100 CPU-minute budget is unmet on this machine, where
``.ci/run`` prints the total of each run: the fresh-clone run of commit 4e7c5cb, on the
circuits of the release run, printed 16519 s (275.3 CPU-minutes, 48 minutes of wall time
on 8 cores), with kick 3576 s, startup 2418 s, testedge 2130 s, clock 1825 s, testmode
1599 s and model 1381 s; the redrawn bias loop's larger extracted netlist adds about 40%
to the transient benches. The benches must be cut to meet it; the row stands on the
pending list.

**Where a time step goes.** ``rusage all`` on a 3 us kick at tt (scratch copy of the
sign-off deck, merged core netlist) reads 3.7 Newton iterations a time point and 78% of
the analysis in loading the devices. Runs of the first 10 us of the kick at tt: Magic's
netlist of the core 90.8 s and the same netlist with each transistor's fingers merged
(below) 50.0 s, one after the other; in an earlier pair, Magic's netlist 66 s and the bias
loop's schematic in its place 37 s; and, to measure and nothing else, the merged netlist
with the 32 strips of res_xhigh_po in the whole circuit (ten in Rg, 14 in the slicer,
eight in the detector) swapped for plain resistors, 14.3 s. The kit writes that resistor's body as a
voltage-dependent expression, which ngspice evaluates as a behavioural source at every
iteration; after the merge the strips take about 70% of each step. Each one costs about
as much as ten transistors. The same machine also runs a deck at one speed alone and at
another beside copies of itself: the 10 us kick read 36 to 44 s alone and 58 to 75 s in
eight at once, one slicer_match sample 11.2 to 11.9 s alone, 12.2 to 14.4 s in two and
14.3 to 16.6 s in eight, and two reads of the same deck alone differed by 20%.

**Merged fingers.** Magic extracts one device a finger, so the bias loop's netlist holds
262 transistors where its schematic has 41, and the core 26 where it has four. ``make
pex`` writes build/pex/CELL.spice from ``signoff extract`` with tools/merge_fingers.py,
which turns the fingers that share model, length, finger width and nodes into one
instance with m = N and mult = N (the kit scales its mismatch by 1/sqrt(l w mult), so the
one draw has the spread of N), each copy taking the fingers' mean junction areas; every
capacitance and resistor is kept. signoff/picxo.toml simulates it as the core's extracted
netlist (``extracted``), which signoff matches against the schematic before use; the
two drawn blocks' own configurations, the datasheet curves and the review runs still
simulate Magic's netlist as it comes. At tt rneg reads 410.89 ohm against 410.87 on
Magic's netlist, rneg_test 186.93 against 186.92. Writing the fingers as nf = N with the
summed width read 409.56 ohm instead: the kit's threshold shift and source resistance
depend on the instance's w, which m keeps at the finger's. A whole ``signoff run`` of
picxo on it (eight runs at a time, benches as at the release) passed with every row as
in the release run or within its mismatch draw (rneg 353.68 ohm, amplitude 543.2 to
584.3 mV, test_ratio 0.390 to 0.419, one draw a merged device) and printed 166.5
CPU-minutes, against 275.3 in the fresh-clone run of 4e7c5cb on Magic's netlist (which
also held the drawn blocks' own benches, 20 s).

**Steps and solver, kept.** The kick at tt read 577.56 mV at a 3 ns largest step and
581.53 mV at 4 ns against 574.78 mV at 2 ns (an error growing as the step squared, about
2 mV at 2 ns), so the whole-circuit benches keep 2 ns. slicer_match at 1 ns moved one
sample's duty by 0.63 point against 0.2 ns, so it keeps 0.5 ns. testmode at a 1 us step
moved one sample's residual from 0.147 to 0.115 mV, so it keeps 500 ns. KLU took 5% off
the kick, with the figures in the fourth digit, but one slicer_match sample came out at
50.25% duty against 46.87%; the benches keep the default solver.

**Shorter benches, each in the state its rows name.**

* kick: released with 130 uA in the motional arm, the gate stood 482 to 521 mV 5 us
  later and climbed to its settled 543 to 584 mV with the Q 1,000 crystal's 20 us
  envelope, so the bench needed 70 us for a 0.33% drift. Peak-to-peak in 5 us windows
  over runs at 130, 145 and 160 uA at four corners put the gate 5 us after a 160 uA
  release within 4% of the settled value (540 to 593 mV). At 160 uA and 45 us the bench
  reads 542.9, 585.6, 575.6 and 555.3 mV at ss_cold, ff_hot, tt and ff_hot_low_supply,
  with drifts of 0.35, 0.12, 0.20 and -0.33% from 25-35 to 35-45 us: as close to the
  settled amplitude as the 70 us run was. The release is larger, so the gate-drain
  voltage that the kick prints (no row; test_edge_vgd is testedge's) reaches 1.40 V at
  ff_hot in the first microseconds.
* startup stops at 55 us. Cut at 55 us, the s2 records of the 70 us runs gave the same
  start-up time at every corner (at 50 us ff_hot_low_supply moved by two periods); I0 at
  the end is read over 45 to 55 us.
* slicer_match starts from the slicer's operating point with the 200 mV sine on from the
  first instant and reads 32 cycles from 2 us, 2 us after the sine as before; over the 20
  ff_hot_low_supply samples the duty moved by 0.08 point at most, and in the CI run of
  223496c by 0.19, 0.34 and 0.05 point at most at tt, ss_cold and ff_hot against the
  release run. Read from 1 us in the new deck the duty moves by 0.07 point at most (tt,
  ss_cold, ff_hot_low_supply), so the new start is the settled one. The deck stops if a tee
  node starts outside the rails (the kit's xhigh strips can give such an operating point).
  slicer_rest keeps its power-up, which its rows name.
* detector_match reads no signal at its operating point, over 0 to 2 us, and 400 mV from
  12 to 14 us, 10 us after the envelope as before; against the power-up, det_400_ratio
  came out equal to its printed digit and det_zero_mv within 0.4 uV in all 80 samples of
  the CI run of 223496c. The deck stops if the no-signal
  reading moves by more than 0.1 mV between its first and second microsecond.
* testedge keeps its edge at 10 us. With the edge at 4 us the gate-drain peak moved by
  0.1%, but the gate stood 489 mV before the edge against 450 mV at 6 to 10 us, so the
  normal mode was not yet settled there.

``make signoff`` runs two ngspice runs at a time again, as on the two-core machine that
the budget is set for (SIGNOFF_JOBS; the earlier try, above, saw no gain on one bench,
and the readings above put that down to the machine's own swings).

The fresh-clone CI run of commit 223496c (2026-12-25, 8 cores, two runs at a time, 77
minutes of wall time) ended SIGNOFF PASS for the three configurations and printed 6489 s,
108.2 CPU-minutes: slicer_match 1020 s, testedge 976 s, kick 741 s, startup 703 s, clock
and clock_test 622 s, model 544 s, testmode 545 s, detector_match 489 s, slicer_rest
340 s, model_ratio with its fault rerun 168 s, supply 87 s, rneg with its fault rerun
83 s, and 171 s for the rest. The budget stays unmet by 8% (see the recorded attempts).

**The CPU total moves with the machine, not only with the benches.** The fresh-clone CI
run of commit d0d7462 on the next session's machine printed 46.5 CPU-minutes for the
same benches that had printed 108.2 at 223496c, about 2.3 times less. On this session's
machine the testhold bench at tt, run alone six times in a row on an idle machine, took
3.1, 5.1, 6.5, 5.7, 5.1 and 3.3 s of analysis, so the speed of one machine also swings
by a factor of two within minutes. The sign-off run of commit 1a98ff2 (``make signoff``,
four runs at a time, 8 cores) printed 3338 s, 55.6 CPU-minutes with the faults' reruns:
slicer_match 526 s, testmode with the new crossing row 460 s, kick 453 s, startup 400 s,
testedge 386 s, clock 272 s, model 217 s, detector_match 203 s, slicer_rest 170 s and
251 s for the rest. The fresh-clone CI run of commit 3363458 (two runs at a time, 39
minutes of wall time) printed 3170 s, 52.8 CPU-minutes, for the same work. That meets
the budget on this machine; on a machine as slow as that of 223496c the same work would
print 120 to 128. The total is therefore read with the
machine it ran on, and the budget holds only where the machine is less than about 1.8
times slower than this one.

Recorded attempts at missed rows
--------------------------------

ci_cpu_budget (project's own row: a fresh-clone ``.ci/run`` within 100 CPU-minutes of
ngspice analysis, the faults' reruns included)
  Attempt 1 (commit 4f73dff): tolerances per deck, the kick released from the crystal's
  motional arm, shorter transients, interpolated duty readings and a cheap bench for the
  model fault. 91.4 CPU-minutes on the machine of that run (85.6 at dc9ff02): met
  there, and 194.5 on the next machine with the same benches (5616655).

  Attempt 2 (commit 70c6523): two ngspice runs at a time. The supply bench took 183.4 s
  against 184.3 s at eight, so it was taken back (4e7c5cb); after the bias loop's redraw
  the fresh-clone run of 4e7c5cb printed 275.3.

  Attempt 3 (commit 223496c): the core's fingers merged in its simulated netlist, the
  kick, startup, slicer_match and detector_match benches started nearer the state they
  read, and two runs at a time again (Benches and CI time, above). Its fresh-clone run
  printed 108.2 CPU-minutes in 77 minutes of wall time, every configuration SIGNOFF
  PASS. What is left is mostly the kit's res_xhigh_po: its 32 strips take about 70% of
  each whole-circuit time step, and slicer_match (80 samples of the slicer's 14 strips)
  is the largest bench. Fewer, longer strips in the slicer and detector would move their
  substrate capacitance, which their comments tie to the loss at xg; that is a change of
  circuit for a later issue, not a bench cut.

  Measured again (commit 1a98ff2, this session's machine): 55.6 CPU-minutes, and 52.8 in
  the fresh-clone CI run of 3363458, met on this machine (see Benches and CI time, the CPU total moves with the machine). The row left
  the pending list with that run.

noise_cut (at least 20 dB at 1 kHz)
  The first amplifier was a PMOS pair into NMOS diodes with 1:10 copies into the
  integrator node, so that Cc could be 12 pF. The loopnoise bench at tt read the loop as
  making the noise worse (cut -7.4 dB): the small copies' flicker refers to the input
  times ten, and they carried over 90% of the closed-loop noise.

  Attempt 1 (tt): every device of the first stage scaled in area at the same W/L (pair
  160/4, loads 64/8, copies 6.4/8). Closed-loop noise fell from 20.9 to 6.0 pA/rtHz, cut
  3.5 dB. The copies were still 70% of it.

  Attempt 2 (tt): pair 320/8, loads 160/20, copies 16/20, PMOS mirror 10/20. Cut 7.6 dB,
  phase margin down to 64.7 degrees from the larger gate capacitances.

  Attempt 3 (tt): the copies removed. The first stage is a five-transistor OTA with the
  full pair current into a 60 pF Miller integrator, and Rz scaled so the crossover stays
  near 66 kHz. Cut 16.6 dB, closed-loop noise 1.33 pA/rtHz, of which the NMOS loads are
  59%, Rs 20% and the pair 13%. Phase margin 65.6 degrees, loop gain 43 dB at 1 kHz.

  The loads later moved to LVT for headroom (see above), which also helped: cut 16.5 dB
  at ff_hot, 17.9 dB at tt and 19.2 dB at ss_cold in the last sign-off run.

  Attempt 4 (ff_hot and tt): Rg of 20 Mohm as ten 2 Mohm segments, the loads doubled to
  W = 320 um, and Rz doubled to keep the crossover. Cut 19.1 dB at ff_hot and 20.4 dB at
  tt, but the phase margin fell to 42.6 to 47.6 degrees; with Rz back at 192 kohm
  (crossover 35 kHz) it stayed at 47 to 49 degrees, which the doubled line capacitance
  and the larger load gates account for. The change was taken back.

  Rs alone limits the cut to about 23.5 dB at tt with Rg at 10 Mohm, so the loads must
  come down to a few percent of the noise. That needs either loads in strong inversion,
  which the low input level in test mode at ff_hot does not leave room for, or a larger
  Rg, which costs start-up time. The row stayed pending with its best figure until the
  amplifier was redesigned for noise (attempts 5 to 8).

  The redesign was worked out on scratch copies of the bias loop, with the loopnoise and
  rneg benches and a share run like ``make review-noise-shares`` at ff_hot_low_supply
  (schematic, one corner a run unless named). On the former amplifier that corner closed
  at 1.49 pA/rtHz (cut 16.5 dB): the loads 45% of the power, mostly thermal, since their
  gm (76 uS) stood above the pair's (60 uS, moderate inversion); Rs 22%; the pair 18%;
  and about 15% from the tail current's noise (xpb1, xpb0 and the ib_amp leg). That last
  part reached vreff through the pair's gate capacitance to its bulk, which sat on the
  tail: the 50 pF filter is a high impedance at 1 kHz. 1 uF on vreff, or the bulk on vdd,
  took it away.

  Attempt 5 (ff_hot_low_supply): the pair's bulk on vdd. The coupling went, but the
  pair's capacitance at xs, now to a fixed rail, took rneg (359.5 ohm for the former
  amplifier on the schematic): 219 ohm at 1280/4, 321 at 640/4, 359 at 480/4, 332 at
  1280/2, 369 at 960/2 and 370.6 at 1280/1.5, whose area still keeps the pair's flicker
  low. A regular-threshold pair needs 0.5 V more gate drive and puts the tail at vdd at
  ss_cold; it was dropped. 640/4 with its bulk back on the tail kept rneg (368 ohm) but
  cut only 19.8 dB.

  Attempt 6 (ff_hot_low_supply and ff_hot, test): the loads degenerated with
  res_high_po, whose thermal noise .noise does model. With the second stage left as it
  was, o1 no longer sat at n1's level and xs settled 7 mV or more off vref in test mode:
  the second stage must be a scaled copy of a degenerated load. The pair also needs its
  Vds above vdsat in test mode at ff_hot (xs near 0.24 V), which bounds the drop across
  the degeneration. With 130 um units the cut was 21.0 dB at ff_hot_low_supply, 21.1 at
  ff_hot, 21.6 at tt and 21.9 at ss_cold, phase margin 71 to 73 degrees.

  Attempt 7 (every corner, extracted core): pair 1280/1.5 with its bulk on vdd, loads
  256/2 LVT over 110 um of res_high_po_0p69 each (53 kohm, gm R near 6 at tt), the second
  stage 384/2 over 73 um, tail, Rz and Cc as they were. The schematic cut was 20.96 dB at
  ff_hot_low_supply (closed 0.89 pA/rtHz, so the aim of 0.85 is not reached there), and
  on the extracted core 20.92 to 21.84 dB with rneg at 353.4 ohm or more and phase margin
  74.4 degrees or more (a whole ``signoff run`` of the redrawn layout on a scratch copy).
  The same run showed the degenerated second stage too weak to pull vctl down: in test
  mode o1 can rise only about 80 mV above n1 before the o1 side of the pair leaves
  saturation, and over 34 kohm that buys 2.3 uA more sink current. After a test edge vctl
  reached its low 22 us after the edge instead of 6 us, so test_edge_vgd peaked at the end
  of its window at ff_hot and ff_hot_low_supply and the bench refused the reading; after
  a kick the envelope settled with a 48 us time constant at tt (4 us before), and the
  model bench's fit over its 20 us read 9.9% of model error.

  Attempt 8, kept: the second stage undegenerated, 8/4 LVT. A sweep of its size on the
  schematic (operating points, normal and test mode, four corners) showed that an
  undegenerated device cannot follow n1 across corners: o1 minus n1 spans about 90 mV from
  ff_hot to ss_cold at any size. Where o1 sits above n1 in test mode at the fast corners,
  the pair leaves saturation and xs settles 6 to 116 mV off vreff (W/L 0.75 to 1.5);
  where it sits below, the offset stays small, since the first stage keeps its gain.
  W/L 2 puts o1 at n1 at the fast corners and up to 92 mV below it at ss_cold, with xs
  within 2 mV of vreff at every corner and mode (nominal devices); 48/4 put o1 130 to
  190 mV low and xs 26 mV off at ff_hot_low_supply in test mode. With 8/4, testedge reads
  the gate-drain peak 24 and 28 us after the edge at ff_hot and ff_hot_low_supply (1.63
  and 1.27 V), the kick envelope's time constant at tt is 17.8 us and the model error
  0.40% (extracted core, single-corner runs); phase margin 80.8 degrees and the cut 21.0 dB
  at ff_hot_low_supply (extracted core, release run of commit 023ac3e). Rs is now about 60% of the closed-loop noise and the pair
  about 28% (share table in the design review), so a further cut needs a quieter Rs or
  more pair area, which costs rneg. Figures of the whole run are in the datasheet.
