Design notes
============

Each failure met while the first cut was built, with its cause and its fix, and each
recorded attempt at a row that is still missed. Figures name the run that gave them;
all of them come from the schematic.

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

**MIM plate orientation in the first slicer and detector.** The block briefs gave c0 as
the bottom plate. In the kit c0 is the top plate (capm) and c1 the bottom (met3). The
slicer's and detector's capacitors were turned round afterwards, so that the bottom plate
sits where their estimates and comments put it: on xg for both coupling capacitors, and on
vss for the hold, replica and bias capacitors. The bottom-plate estimates on xg (9 fF and
8 fF, about 0.15 of the plate) are pessimistic against met3's own capacitance to
substrate. The core's capacitors have their bottom plates on xs, vss and vctl.

Blocks
------

**Slicer feedback resistor.** A 10 Mohm res_xhigh_po feedback line made the self-biased
first stage ring at 1.7 MHz with no input, through the line's own capacitance. It is
3 Mohm now, and the slicer bench settles with no input at every corner.

**Mirror release glitch.** When test falls, the three off legs' gates share charge with
the ibias line, and every mirror output dips by about 60% for about 1 us (mirror bench,
every corner). The receiving blocks ride through it; it is listed here because a later
block may not.

**Gate below ground after a test edge (ff_hot).** With the Q 50,000 crystal ringing at
its normal amplitude, raising test makes the loop pull the gate's dc level down while the
crystal keeps its amplitude. The testedge bench reads the gate at -0.195 V and M1's
gate-drain voltage at 2.15 V, against the 1.95 V rating, and vctl sits at the amplifier's
floor (4 mV) for the 60 us simulated. The fix the second review suggests (a bypassed
0.4 V drop in the drain and a wider amplifier range) is not built; the row test_edge_vgd
is pending.

Recorded attempts at missed rows
--------------------------------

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

  Rs alone limits the cut to about 23.5 dB at tt with Rg at 10 Mohm, so the loads must
  come down to a few percent of the noise. That needs either loads in strong inversion,
  which the low input level in test mode at ff_hot does not leave room for, or a larger
  Rg, which costs start-up time. The row stays pending with its best figure.
