flash4 design failures
======================

Each failure met while designing flash4 is kept here with its cause and its
fix, or with the reason it is still open. Figures name the run that gave them.
Runs marked "exploration" were made with throwaway decks outside the
repository (standalone comparator, ideal gate sources, a slow input ramp with
1 mV steps) and are not reproducible from the tree; the others come from the
committed benches.

1. Comparator offset of the first cut
-------------------------------------

The first StrongArm cut, with a latch of 1 um by 0.13 um devices, had an
offset sigma of 33 mV over 12 samples at tt (exploration). The units alone
gave 2.0 mV. The input stage gains less than one before the nMOS pair of the
latch engages, because half of each side's current flows in units that carry
the reference or the common mode, and because the drains of the units may
fall only about 0.37 V at ss before the units with the highest gates leave
saturation. The latch's mismatch therefore appears nearly in full at the
input.

The latch was enlarged in three recorded attempts against the 4 mV limit of
offset_sigma:

.. list-table::
   :header-rows: 1

   * - attempt
     - latch nMOS, pMOS, precharge
     - offset sigma at tt
     - run
   * - 1
     - 1u/0.13u, 1u/0.13u, 0.5u/0.13u
     - 33 mV, 12 samples
     - exploration
   * - 2
     - 4u/0.5u, 4u/0.3u, 0.5u/0.13u
     - 5.1 mV, 14 samples
     - exploration
   * - 3
     - 8u/1u, 4u/0.5u, 1u/0.13u
     - 8.6 mV, 24 samples
     - offset bench, schematic

The offset bench of attempt 3 splits the sigma, over six samples with each
group's mismatch alone, into 1.7 mV from the units, 4.9 mV from the nMOS pair
of the latch, 2.7 mV from its pMOS pair, 2.9 mV from the precharge devices
and 0.3 mV from the SR latch. The exploration harness read the decision at
one time of a continuous ramp and had no SR latch, which explains part of the
gap between attempts 2 and 3. Precharge devices of 1u/0.5u with a pMOS pair
of 8u/0.5u gave 6.0 mV on 12 samples, and 5.2 mV with an nMOS pair of 16u/1u
as well (offset bench, schematic), but then DR and OUTN no longer recharged
within the 2.5 ns reset at ss (0.28 V left at its end, energy bench), so those
sizes were dropped. The row stays open: the fix needs more gain ahead of the latch, not a
larger latch.

2. Hysteresis from the SR latch load
------------------------------------

With a NAND latch on the comparator outputs, the threshold of comparator 15
moved by +24 mV or -20 mV with the stored state (offset bench, tt). A NAND
input loaded by the state of the latch presents a different capacitance on
the two regenerating nodes. Matched input inverters ahead of a NOR latch fixed
it. A residual 0.8 to 2 mV remains between the two stored states, where the
comparator stays near metastable long enough for the inverters to switch. The
offset bench searches from both states and reports their mean and their
difference (hysteresis_mv).

3. Pair compression at the slow corner
--------------------------------------

Comparator thresholds at M = 3 and 4 came out 7.3 mV low at ss and within
0.7 mV at tt (exploration, tail of 4 um in two fingers); M = 7 is exact by
symmetry. The units with the highest gates enter triode as DL and DR fall,
while those with the lowest gates are still saturated, which compresses the
pair with the larger swing (the reference pair). A stronger tail made the
error larger, a weaker one reversed its sign (+6.6 and +11.6 mV at M = 3 and
5 with a 1 um tail). Open, and measured on the whole front end by the
thresholds bench.

4. Drain overshoot at the start of evaluation
---------------------------------------------

DL and DR rise to 1.8 V, 0.7 V above VDD at ss, within 100 ps of the clock
edge (exploration). The channels of the 28 units, 862 fF of gate oxide in all,
form as the tail pulls the sources down, and the drain share of that charge
lands on DL and DR, which carry only some 20 fF. The precharge devices' drain
junctions clamp it. Open; part of the reason the input stage has so little
linear range at ss.

5. Energy per comparison
------------------------

The energy bench gives 724 fJ per comparison at tt against the stretch row of
300 fJ and a plan of 330 fJ. About 470 fJ is the channel charge of the units,
formed and removed every cycle, which scales with their gate area. A latch
with drains switched instead of the tail (units always on, sources grounded)
took 20 to 40 fJ and had no measurable pair compression, but its threshold
comparison has no gain at all, so its latch offset reached tens of mV
(exploration); it was not adopted.

6. Sign reversal of the early imbalance
---------------------------------------

In the first 0.3 ns of evaluation the imbalance of the outputs has the
opposite sign to the input, because the drain overshoot of item 4 depends on
the gate voltages. A threshold search that read the imbalance 0.3 ns after the
clock found every threshold at the end of its window. The offset and decision
benches read the sign at the end of the evaluation. The front-end search
compares two probes' imbalances at the latest instant where both still have
the sign of their decisions, and only decisions bound the reported threshold.

7. Unequal kick droop of the hold nets
--------------------------------------

With every hold source at 50 ohm, the signal nets sat 117 mV below the CM net
0.3 ns after CLKC rose, against 10 mV for the reference nets (track_hold bench,
run A, tt). The tails draw about 6 fC a gate as they turn on, and that charge
returns through each net's bottom-plate switch and source. VCMI fed 210 gates
through 50 ohm and a hold switch of 4 um a unit, REFP fed 28 gates, and the
fixed reference halves sat on VSS. The signal pairs then ran at a lower common
mode than the reference pairs, and the search could not bracket thresholds 1,
2, 14 and 15 within the mid-codes at tt. The fix sizes every path for the same
droop per gate: VCMI 7 ohm, REFN 17 ohm and REFP 50 ohm at the pins, signal
hold switches three times wider, reference hold switches matched to them, and
an always-on switch of the same resistance on each fixed half, which now sits
on REFN. The thresholds bench then read errors from -2.9 to +1.6 mV at the
nominal tt point. The common modes still differ by about 7 mV at tt and 15 to
24 mV at ss during the first 0.3 ns of evaluation, because the plain
reference switches slow down more at ss than the bootstrapped signal switch.

8. Bootstrap capacitors not recharged at ss
-------------------------------------------

After the hold bootstrap capacitor was made three times larger, its gate rose
only 0.52 V above VCMI at ss, and the signal bottom plates were 7 to 12 mV
from VCMI when CLKC rose (track_hold bench, ss). The devices that recharge the
capacitor in the off phase (B1 and B2) had kept their old width, so the
capacitor reached only 0.93 V. Scaling them with the capacitor restored a boost
of 0.84 V and settled the bottom plates within 0.4 mV.

9. Voltage across the bootstrap pull-down cascode
-------------------------------------------------

G-X of the SN track bootstrap reached 1.35 V at tt, above VDD (track_hold
bench, stress_track_p_v). With its gate at VDD, the cascode B9 leaves X at
VDD-Vt while the switch is on, so an input above about 0.75 V puts more than
VDD across it, and X fell faster than G at turn-off. A pMOS now holds X at VDD
while the switch is on, and the pull-down B10 is 1 um wide. The largest
terminal-to-terminal voltage is now the P node's overshoot at turn-on, 20 mV
above VDD at ss and 25 mV at ff for about 20 ps. It is still open.

10. Previous-sample memory of the track phase at ss
---------------------------------------------------

With the input alternating between +0.4 V and -0.4 V every cycle, the held
signal was 7 % smaller than with a static +0.4 V input at ss (track_hold
bench, run D), a previous-sample coefficient of 3.7 %. At the end of track the
top plate of SP was still 5.6 mV from VCM and its bottom plate 4.7 mV from
VINN. The charge that each track phase moves is set by the difference between
the new sample and the old held value, and it flows through the 25 ohm driver,
the track switch and the top-plate reset switch in series, about 60 ohm at ss
on 7.9 pF. With the real clock buffer the coefficient is 2.3 % at ss (gain
deck of the model bench).

A clock buffer that raised PH1E 0.47 ns before PH2 fell, so that the top
plates were reset against held bottom plates, brought the coefficient down to
0.9 % at ss, but the shorter track phase (1.94 ns instead of 2.46 ns) left
the signal gain 3.1 % below the reference gain (same deck). It was not
adopted. The coefficient is measured and applied in the model, and the fix
still open is a lower resistance in the track path.

11. StrongArm latch without regeneration at ss
----------------------------------------------

At ss, 1.08 V, 0 and 85 C the StrongArm cut did not decide 5 mV beyond its
threshold before reset. Both outputs fell to about 0.4 V and separated only
slowly, because Vtn+|Vtp| of its long-channel latch is close to VDD there. The
decision bench of that time timed the fall of the winning output alone and
reported 0.69 and 0.80 ns for what was a common-mode fall. The bench now voids
a run when the losing output crosses VDD/2 during the evaluation or the
winning one does not fall. The latch was replaced by a double-tail latch: the
28-unit input stage integrates on its precharged drains DL and DR, and release
devices gated by DL and DR hand over to a cross-coupled pair with its own
pMOS tail. It decides within 1.22 ns at ss 0 C and 1.36 ns at ss 85 C
(decision bench, schematic).

12. Offset of the double-tail latch
-----------------------------------

The double-tail cut has an offset sigma of 4.9 mV over 24 samples at tt
(offset bench, schematic), against 4 mV, and 3.0 mV with the mismatch of its
second stage removed. The first stage peaks at a gain of about 1.2, because
half of each side's current flows in units on the reference or the common
mode and the units run at a gm/ID near 4. The second stage then adds about
3.9 mV. Its sizing was tried in steps and recorded:

.. list-table::
   :header-rows: 1

   * - attempt
     - second stage
     - result
     - run
   * - 1
     - release 6u/0.6u, pMOS pair 3u/0.4u, tail 12u
     - 7.2 mV, 24 samples
     - offset bench, schematic
   * - 2
     - release 4u/1u, pMOS pair 4u/0.5u
     - wider spread on 6 samples
     - exploration
   * - 3
     - release 12u/0.6u, pMOS pair 6u/0.4u, tail 24u
     - 4.9 mV, 24 samples
     - offset bench, schematic

Larger release devices (16u) lowered the offset further but took 1.59 ns at
ss 85 C on a single cell, and a weaker input tail took 1.64 ns. A larger latch
regenerates after DL and DR have collapsed and their difference is gone. The
row stays open. The fix needs more gain in the first stage, for example units
with a higher W/L at the same area, which would also raise their kickback.

13. Energy of the double-tail latch
-----------------------------------

The array takes 1186 fJ per comparison at tt (energy bench), against the
stretch row of 300 fJ and 724 fJ for the StrongArm cut. DL and DR now swing
fully every cycle and carry the release gates (762 fJ through the precharge
devices), and the latch tail conducts against the release devices until DL
and DR fall (404 fJ). At 200 MS/s the array alone draws about 3.6 mW, above
the 3 mW of the power row for the whole converter. Open.

14. One-cycle benches started from the operating point
------------------------------------------------------

The offset and decision benches ran every bisection step as a fresh
transient, so each measured cycle began at the operating point. There the
floating tail of the input stage sits near the highest gate, a state the
converter never has. Each step now runs two warm-up cycles and the measured
one at the same input. At the start of the third evaluation the tail of
comparator 15 sits at 0.76 V at tt, 0.70 V at ss and 0.81 V at ff. The
figures of the first cut moved as follows (schematic, 24 samples for the
offset):

.. list-table::
   :header-rows: 1

   * - figure
     - operating point
     - periodic state
     - run
   * - offset sigma, tt
     - 5.38 mV
     - 5.22 mV
     - offset bench
   * - offset sigma, ss
     - 5.37 mV
     - 5.18 mV
     - offset bench
   * - offset sigma, ff
     - 5.91 mV
     - 5.72 mV
     - offset bench
   * - decision time, ss 0 C and 85 C
     - 1.22 and 1.36 ns
     - 1.19 and 1.32 ns
     - decision bench

The decks now take about 19 s of CPU a sample (offset) and 11 minutes at
each temperature (decision), three times as much as before.

15. Gain of the first stage
---------------------------

Comparator 15 was measured alone without mismatch, with its gates driven as
in the offset bench, in the third cycle at its threshold (exploration). The
differential gain G to DL-DR was taken from two runs 2 mV apart. The units'
own Vt and gm/ID were read from the model, with gm/ID weighted by current
over the 28 units, and the drain drop that saturation allows is the drop at
which the units with the highest gate (SP and the RP units, 1.075 V) reach
Vds = Vdsat.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - Vt of the units at the tail's bias
     - 0.248 V
     - 0.314 V
     - 0.162 V
   * - weighted gm/ID at a drop of 0.33 V
     - 3.33
     - 3.84
     - 2.90
   * - drop that saturation allows
     - 0.53 V
     - 0.45 V
     - 0.58 V
   * - G at a drop of 0.33 V
     - 0.94
     - 1.02
     - 0.88
   * - largest G, at the saturation edge
     - 1.11
     - 1.10
     - 1.06
   * - peak of DL over VDD
     - +0.19 V
     - +0.12 V
     - +0.25 V

The estimate G = (gm/ID) x (drop) / 2 gives 0.86 at ss, a little below the
1.10 measured, because the current shifts towards the signal units while the
highest gates enter triode. Beyond the saturation edge G falls again. The
stage therefore gains about 1.1 at most at every corner, and a lower
overdrive buys little: a tail switch of 2, 1 and 0.6 um instead of 4 um
raised gm/ID at ss to 4.5, 5.5 and 6.5 but the largest G only to 1.18, 1.28
and 1.43, and the drop of 0.4 V took 0.56, 0.90 and 1.34 ns instead of
0.40 ns.

With the mismatch of everything but the 28 units switched off (the kit's
mm_ok=0 on each other device), the offset sigma at ss is 3.20 mV over the 24
samples of the offset bench (exploration), against 5.18 mV with all
mismatch. The second stage therefore adds 4.07 mV at the input. The 4 mV row
leaves sqrt(4.0^2 - 3.20^2) = 2.40 mV for it, so with today's latch the gain
ahead of the latch must be 1.10 x 4.07 / 2.40 = 1.86 at ss, and more with any
margin for a 24-sample estimate. A 10 mV shift of one gate moves the
threshold by 14.4 mV for a release device, 8.9 mV for a device of the pMOS
pair and 0.03 mV for a device of the nMOS pair (ss, the cell of item 17). The
release devices, which let go while DL and DR are already in the triode
region of the units where G has fallen to about 0.7, carry most of the
second stage's share.

16. Attempts on offset and energy after the periodic benches
------------------------------------------------------------

Each attempt was screened on comparator 15 alone (exploration, ss, no
mismatch, decision 5 mV beyond the threshold in the third cycle, energy of
that cycle from VDD) and, where promising, on 24 samples of the offset bench.
The first cut gave 1.13 ns at 0 C, 1.26 ns at 85 C and 871 fJ in that
screen.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
     - run
   * - 1
     - pMOS integrator on DL and DR (8u/0.5u) ahead of a latch of the
       opposite polarity, tail gated by its outputs
     - decisions inverted at the nominal point: the release gates couple
       the rising integrator outputs onto the latch nodes more strongly than
       the integrated difference
     - exploration
   * - 2
     - as 1, latch tail on the clock
     - every sample at the end of the +-50 mV bracket, the latch decides on
       its own mismatch before the integrator acts
     - exploration, 24 samples
   * - 3
     - pMOS integrator alone (8u/1u and 4u/1u, 20 to 60 fF load)
     - gain to its outputs of 1.0 to 1.3 only, because the pMOS conducts
       only once DL and DR pass VDD - Vtp (in magnitude), where their difference has begun
       to collapse; not pursued
     - exploration
   * - 4
     - lower overdrive, tail switch 2u and 1.5u instead of 4u
     - 4.73 and 4.66 mV at ss; 1.26 and 1.38 ns at 0 C, 953 and 997 fJ
     - exploration, 24 samples
   * - 5
     - latch tail gated by DL and DR instead of the clock
     - 724 fJ but 1.50 ns at 0 C and 5.64 mV at ss
     - exploration, 24 samples
   * - 6
     - tail current through a series pair gated by DL and DR, one stack
     - 8 to 13 mV of systematic offset from the stacking order
     - exploration
   * - 7
     - as 6, the pair repeated in the opposite order (16u each)
     - 4.72 mV at ss, 1.25 and 1.48 ns, 707 fJ, DL peak 1.09 V
     - exploration, 24 samples
   * - 8
     - release devices 6u/1.2u or 24u/0.6u or 16u/0.8u on attempt 7
     - release share 1.91 instead of 1.44 mV/mV; 2.35 ns; 1.64 ns at 0 C
     - exploration
   * - 9
     - attempt 7 with a latch tail of 12u
     - 4.74 mV at ss, 5.77 mV at ff, 1.36 and 1.59 ns (decision bench),
       976 fJ at tt (energy bench)
     - offset, decision, energy benches
   * - 10
     - attempt 7 with a tail switch of 8u
     - 1.35 ns at 85 C but 5.32 mV at ss
     - exploration, 24 samples

Attempt 7 is the cell now in the tree, because attempt 9 left only 11 ps of
the decision row. Item 17 has its figures. The offset row stays open after
these attempts, most of them ahead of the latch. The clamp of attempt 7 lowers
the overdrive of the units, which gives the offset at ss most of its gain, and
it ends the discharge of DL and DR near Vt, which saves energy and removes the
drain overshoot of item 4. It does nothing at ff. Reaching 4 mV needs a gain
ahead of the latch of about 1.9 at ss, and a stage that holds the difference
of DL and DR at its peak long enough to amplify it has not been found. The
energy row stays open too, since the tail recharge through the 28 units (about
340 fJ) alone nearly fills the 400 fJ aimed at.

17. Cell with the drain clamp
-----------------------------

Attempt 7 of item 16 is the cell in the tree. Its figures against the first
cut, both measured with the periodic benches of item 14, are given below.
Compression is the threshold error of standalone cells with M = 3, 4 and 5
on driven gates, the common-mode shift is the threshold shift of comparator
15 when its signal gates move 2.4 mV against the reference gates, and the
kick is the largest dip of SP (50 ohm, 525 fF) during an evaluation at the
threshold of comparator 15 (exploration for these three and the peak).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - first cut
     - clamp
     - run
   * - offset sigma, 24 samples
     - tt / ss / ff
     - 5.22 / 5.18 / 5.72 mV
     - 5.07 / 4.71 / 5.73 mV
     - offset bench
   * - decision time
     - ss 0 C / 85 C
     - 1.19 / 1.32 ns
     - 1.32 / 1.54 ns
     - decision bench
   * - energy per comparison
     - tt
     - 1186 fJ
     - 1029 fJ
     - energy bench
   * - compression, M = 3 / 4 / 5
     - ss
     - 5.1 / 4.7 / 3.7 mV
     - 6.1 / 6.0 / 4.9 mV
     - exploration
   * - compression, M = 3 / 4 / 5
     - ff
     - 3.4 / 3.4 / 2.7 mV
     - 3.3 / 3.6 / 3.1 mV
     - exploration
   * - common-mode shift, M = 7
     - ss / ff
     - -2.8 / -1.6 mV
     - -2.9 / -1.8 mV
     - exploration
   * - kick on SP
     - ss / ff
     - -18.7 / -32.4 mV
     - -14.3 / -23.0 mV
     - exploration
   * - peak of DL and DR
     - ss / ff
     - 1.20 / 1.57 V
     - 1.09 / 1.33 V
     - exploration
   * - input noise, an estimate from .noise
     - tt
     - 0.34 mV
     - 0.50 mV
     - noise bench

DL and DR now stop near 0.42 V at ss and 0.32 V at ff, where the lower
drain turns the series pair off, and the tail rests there instead of at VSS,
so less charge returns through the units at reset. After the stop the two
drains equalize through the units, which is harmless because the latch has
decided by then. The clamp keeps every row that the first cut met, gains
0.5 mV of offset at ss and nothing at ff, saves 13 % of the energy, a quarter
of the kick and nearly all of the drain overshoot, and costs about 1 mV of
compression at ss and 0.22 ns of the decision row's margin. The thresholds
bench was not rerun with it.

18. Threshold search cost and its estimates
-------------------------------------------

The first search ran each stage of probes as a separate transient with its
own warm-up and took 112 to 148 front-end cycles a mismatch sample at ss and
ff, about 58 minutes on 8 cores for the two corners' 48 samples. It now runs
as one transient in ngspice's shared library, and the next probe follows from
the decisions so far. The probes were first placed by false position between
the output imbalances of the two mid-codes that bracket a threshold. The
comparator outputs are inverters, so their difference stays near zero until
one of them switches, and the estimate was off by up to 25 mV at ss (154
cycles at the ss nominal point, run by hand with the search module). The
probes are now placed from the time at which the outputs split, which
follows t0 - tau ln|v - T| with tau about 0.1 ns at tt and 0.15 ns at ss.
The same three nominal points then took 89 (tt), 84 (ss) and 77 (ff) cycles.
The latch splits sooner after a decision of the same sign (by up to 0.13 ns
at tt), which a model with one t0 a side did not turn into fewer probes, so
both sides share t0 and a bisection follows wherever two probes have not
halved the bracket.

19. Track-and-hold memory in the threshold rows
-----------------------------------------------

Every probe of the search now follows its mirror sample, as the samples of a
full-scale sine near Nyquist do. At the ss nominal point the outer thresholds
moved out from about 5 mV to 21 mV (threshold 15 at +21.0 mV, threshold 1 at
-21.1 mV), which matches the previous-sample coefficient of item 10 (2.3 %
with the real clock buffer, 2 x 2.3 % x 350 mV = 16 mV). At tt the outer
errors are 5.7 mV and at ff 4.8 mV. With the mismatch of 24 samples on top,
the threshold rows at ss are expected to fail until the memory is lowered.

20. Held nets not settled when CLKC rose
----------------------------------------

With the real clock buffer and the front-end sources, CLKC rose 0.47 ns after
PH2 at ss and 0.21 ns at ff, and every held net was still moving. The settling
deck compares each net at the CLKC edge of the third cycle (run A) with its
value 9.9 ns into a stretched hold, with the array held in reset from the
third cycle on (run B). Run C repeats B with the array in reset from the
start, which leaves the settling of the hold paths alone.

The RP step closes one loop from REFP through the RP hold switch, the four
swapped units, the top plate, the four fixed units and the fixed switch to
REFN. Its time constant is::

    tau = (R_REFP + R_hold + R_fixed + R_REFN) * Cs * Cr / (Cs + Cr)

with Cs = 2.1 pF for the swapped units and Cr = 2.1 pF plus the gate load for
the rest, about 1.13 pF in series. The swapped bottom plate settled with
tau = 0.16 ns at ss (waveforms of run B), so the loop is about 140 ohm, of
which the pins give 67 ohm. The step on RP is 160 mV, and 0.5 mV needs
ln(320) = 5.8 tau after the switch closes, 0.93 ns at ss, while the decision
needs CLKC high for 1.6 ns before the hold ends. REFN carries the same loop
current, so RN follows RP. The signal nets follow VCMI, which dips by 47 mV
at ff when the signal hold switches close and is back within 1.6 mV only
0.3 ns later.

The second part is not in the track-and-hold. After every evaluation the
floating tail of each comparator recharges through its units during the next
track and hold, and the changing gate charge pulls every held net upward with
a time constant of about 1 ns. A run with the array never clocked (run C)
shows no such drift. The difference between runs B and C at the CLKC edge is
0.4 to 4.7 mV at ss and 0.5 to 9.4 mV at ff, largest on SP, whose gates are
the highest with this input. It needs a defined tail level in reset inside
the comparator.

CLKC now waits five inverter stages behind PH2 instead of three, which is as
late as the 1.6 ns decision allows at ss (evaluation 1.64 ns in the front
end). Seven stages left 1.53 ns at ss in the clock_buffer bench and were
rejected. The thresholds bench at the nominal points read errors from -4.6
to +5.0 mV at ss and from -2.5 to +2.6 mV at ff, against -4.8 to +5.3 mV and
-4.0 to +4.0 mV before.

Two changes to the hold paths were tried and reverted. Doubling the RP hold
and fixed switches (about 10 ohm each at tt) cut the RP residue at ss from
-2.3 to -1.2 mV in run C, but the thresholds bench at the ss nominal point
then read errors from -13.5 to +13.0 mV, nearly in proportion to the
threshold. The reference then settled about 1.5 % further than the signal by
the edge, which accounts for about 5 mV of the 9.7 mV shift at threshold 15,
and the lower return impedance on RP changes its kick droop as well. The
thresholds rely on residues that match between the channels, and they no
longer did. Widening the hold bootstrap's B3 and B4 devices to start the
signal hold switch sooner left SP and SN unchanged (-1.07 and -1.12 mV in
run C at ss).

The errors at the CLKC edge are listed below in mV, against run B (all parts)
and run C (hold paths alone), before and after the later CLKC.

.. list-table::
   :header-rows: 1

   * - corner, design
     - CLKC after PH2
     - SP
     - SN
     - RP
     - RN
     - CM
     - hold paths SP, SN, RP, RN
   * - tt, before
     - 0.29 ns
     - -9.2
     - -2.8
     - -9.8
     - +3.9
     - -1.1
     - -2.1, -2.1, -5.2, +4.6
   * - tt, after
     - 0.36 ns
     - -8.2
     - -2.2
     - -7.7
     - +2.0
     - -1.1
     - -1.7, -1.7, -3.2, +2.7
   * - ss, before
     - 0.47 ns
     - -6.1
     - -1.4
     - -7.7
     - +1.7
     - -0.9
     - -0.9, -0.9, -4.3, +2.3
   * - ss, after
     - 0.58 ns
     - -5.8
     - -1.5
     - -5.5
     - +0.6
     - -0.8
     - -1.1, -1.1, -2.3, +1.2
   * - ff, before
     - 0.21 ns
     - -30.4
     - -15.1
     - -13.9
     - +6.9
     - -2.0
     - not run
   * - ff, after
     - 0.25 ns
     - -19.1
     - -8.7
     - -11.2
     - +4.3
     - -1.8
     - -9.8, -7.7, -4.8, +4.7

No net meets 0.5 mV at ss or ff, so the row stays open. An inverter delay is
2.5 times shorter at ff than at ss, so the ff edge is still 0.25 ns after PH2,
although ff has 0.5 ns of window to spare (evaluation 2.11 ns). The hold
paths at ff settle within 0.3 mV about 0.6 ns after PH2. A delay that does
not shrink at ff, a shorter PH1 to PH2 gap at ss (171 ps), or a longer hold
phase paid for by track time remain to be tried, and each must keep the
residues of the signal and reference channels matched.

21. Clock-buffer bench under-loaded PH1E_B
------------------------------------------

The clock_buffer bench loaded PH1E_B with 0.6 pF, while the reset pMOS
devices of track_hold.spice (1200 um) take about 1.32 pF of gate charge over
VDD at tt, and the other phases with 0.4 pF, against 0.1 to 0.25 pF. In the
converter, PH1E_B therefore rose with 20-80 % edges near 0.15 ns at ss and
crossed VDD/2 only about 30 ps before PH1 fell (settling deck, ss). The bench
now loads every phase with its counted gate charge plus 50 fF of wiring, and
the PH1E pair is 16 um and 64 um, about 47 um per pF of its load. PH1E_B then
rises in 93 ps (20-80 %) at ss in the clock_buffer bench. The larger driver
and the two added delay stages raised the clock and track-and-hold supply
from 1.90 to 1.98 mW at tt (settling deck, run A).

22. Previous-sample memory against clock power
----------------------------------------------

The previous-sample coefficient is the charge left from the old sample at the
end of track, as a share of the new one::

    m = exp(-T_track / tau),   tau = (R_driver + R_track + R_reset) * Cu

with Cu = 7.9 pF a signal net and R_driver = 25 ohm. With the real clock
buffer, the settling deck (run D against run B, held values 9.9 ns into hold)
measured the figures below. The effective switch resistance is tau / Cu less
the driver.

.. list-table::
   :header-rows: 1

   * - corner
     - T_track
     - m
     - tau
     - switches
   * - tt
     - 2.40 ns
     - 0.51 %
     - 0.46 ns
     - 33 ohm
   * - ss
     - 2.35 ns
     - 2.10 %
     - 0.61 ns
     - 52 ohm
   * - ff
     - 2.43 ns
     - 0.16 %
     - 0.38 ns
     - 23 ohm

100 ps before PH1E fell at ss, the top plate of SP was 3.4 mV from VCM and its
bottom plate 3.0 mV from VINN, so the reset and track switches hold about
equal shares. 0.5 % at ss needs tau <= 0.44 ns, switches of about 31 ohm, 0.6
times the present resistance. The clock power is P = C VDD^2 f, 0.29 mW for
every pF switched at tt, and the reset pMOS alone is 1.32 pF on PH1E_B.

Every top-plate reset switch and both signal track switches were made 1.6
times wider, with their bootstrap capacitors and devices, and the PH1E pair
24 um and 100 um. The first try kept B6 to B10 of the track bootstraps at
their old widths, and the track switches then stayed on 0.5 ns into hold at
tt (gate still 1.2 V), which shorted VINN to VCMI and left SP 25 mV short of
its final value at the CLKC edge. With the whole bootstrap scaled, the
settling deck measured:

.. list-table::
   :header-rows: 1

   * - figure
     - present switches
     - switches 1.6 times wider
   * - m at tt, ss, ff
     - 0.51, 2.10, 0.16 %
     - 0.15, 0.60, 0.05 %
   * - clock and track-and-hold supply at tt, ss, ff
     - 1.98, 1.51, 2.57 mW
     - 2.54, 1.94, 3.29 mW
   * - SP at the CLKC edge at tt, ss, ff
     - -8.2, -5.8, -19.1 mV
     - -9.2, -6.5, -28.5 mV
   * - SN at the CLKC edge at tt, ss, ff
     - -2.2, -1.5, -8.7 mV
     - -3.4, -2.3, -16.2 mV
   * - evaluation window at ss
     - 1.64 ns
     - 1.61 ns

The 0.56 mW at tt divides m at ss by 3.5, about a factor of 1.25 for every
0.1 mW. Near Nyquist, threshold 15 moves by about 2 m 350 mV, so the step is
worth 14.7 to 4.2 mV there, about 1.9 mV for every 0.1 mW. The thresholds
bench at the ss nominal point read errors from -4.5 to +5.2 mV with them, as
before. The wider switches were not kept, because they slow the signal nets
at the CLKC edge by 1 mV at tt and ss and 9 mV at ff, against item 20, and
the power row already fails. The track switches' turn-off, and the VCMI dip
that their channel charge causes, must be faster before the wider switches
can be used.

23. Threshold search bisected after a near miss
-----------------------------------------------

At the ss nominal point the search took 102 cycles (60 probes, 17 fillers,
373 s of CPU), four probes a comparator on average. Its probe placement
assumes that the crossing time t = t0 - tau ln|v - T| has one intercept on
both sides of the threshold, but the recorded crossings of that run show
intercepts that differ by about 90 ps between the sides, so a first probe
often lands 1 to 4 mV short of the threshold, on the side it aimed past.
Two probes then fail to halve a bracket whose far end is still a mid-code
25 mV away, and the search bisected that bracket, which spends a probe (and
often its mirror filler) far from the threshold.

Such a bracket is now closed from its near end: a step of 1 mV from the end
nearer the estimate, doubling at each further miss and never past the
middle. A replay of the recorded crossings with 20 random sets of 6 mV
threshold shifts (exploration, a throwaway script outside the repository)
gave 110 to 102 cycles a sample at ss and no change at ff (95). The
thresholds bench at the ss nominal point then took 85 cycles (9 fillers,
306 s of CPU) and gave the same thresholds within their 1 mV windows.

24. Offset of the first drawn comparator
----------------------------------------

The first drawn comparator had one track per net, lanes at the left edge and
the latch rows in schematic order. It gave an offset of -40.3 mV at tt,
against 0.00 mV on the schematic (offset bench, extracted). DL carried
77.8 fF of wiring and DR 80.4 fF. With the latch rows mirrored and twin lanes
placed at both cell sides, the offset became +40.4 mV, because DL ran beside
the CLK track in two channels (7.3 fF to CLK against 2.0 fF on DR). Each twin
pair was then placed between two VSS shields, which gave +4.7 mV with DL
67.2 fF and DR 64.5 fF. The rest came from the unit drains, which all faced
right. With the lower two unit rows turned, DL and DR carry 65.51 fF and
65.48 fF, and the offset is -0.64 mV at tt, -0.56 mV at ss and -0.69 mV at ff.

25. Wiring of the drawn comparator against its estimates
--------------------------------------------------------

The extracted wiring, with the estimate that the schematic carried in
brackets, is DL and DR 67.7 fF (3), TAIL 84.8 (2), CLKB 54.9 (1), XL 30.8 and
XR 31.1 (1.5), OUTP and OUTN 22.2 (2), LT 12.5 (1), KA 13.5, KB 16.0 and KC
13.7 fF (1). DL's device load is about 180 fF, the gates of XKL1 and XKL2
(2 x 15.4 fF/um^2 x 16 um x 0.13 um = 64 fF) and of XNDL (111 fF) plus the
drains, so the wiring adds about a third to it. One decision 5 mV beyond the
threshold of comparator 15 (exploration deck, ss, 1.08 V) took 1.90 to
1.96 ns at 0 C and 2.22 to 2.29 ns at 85 C, against 1.25 and 1.48 ns on the
schematic. The decision bench at ss and 85 C, with the comparator's layout
key set, saw no decision from any cell in any of its 8 timed cycles, and the
energy bench read 1228 fJ a comparison at tt against 1029 fJ. Twenty-eight
units of 2 um length spread DL over about 35 x 30 um, so its wiring cannot
approach 3 fF. The comparator must be resized for its drawn loads, or drawn
with shared diffusion and local Metal1 routing, before the quantizer's rows
can run on the extraction. Its layout key stays off in signoff/flash4.toml
until then (signoff/pending, layout_in_rows).

26. Coupling between the array's input straps
---------------------------------------------

Straps of 0.24 um at a 0.5 um pitch gave SP 1134 fF, SN 1135, RP 875, RN 1020
and CM 1060 fF (pex, comparator_array). About 470 fF of each came from the
neighbouring straps. A 1.2 um pitch gave SP and SN 513 fF, CM 408 fF, RP
552 fF and RN 357 fF, because RP lay 0.6 um below the next row's VSS track.
With the same spacing above the top strap as below the bottom one, RP and RN
came to 353 and 358 fF. With widths in proportion to the gates each net
carries, the loads are SP and SN 580 fF, RP 369 fF, RN 374 fF and CM 481 fF,
4.9 to 6.7 fF a gate against the 0.7 fF a gate that the schematic estimated.
The front-end subcircuit now carries these loads.

27. Tail reset row with the twins in the usual channel order
------------------------------------------------------------

The reset row's channel first carried DL above DR, as every channel does.
The extracted DR to VSS capacitance then exceeded DL's by 0.07 fF instead of
0.02 fF, and the systematic offset moved from -0.63 to -0.97 mV at tt, -0.56
to -0.79 mV at ss and -0.69 to -1.09 mV at ff (signoff run of
signoff/comparator.toml, extracted layout). Averaging only that capacitor
pair in the extracted netlist gave -0.69 mV at tt, a sensitivity of about
3.9 mV per fF. DR is now placed above DL in that one channel, which gave
-0.56, -0.47 and -0.62 mV.

28. Held gains read before the tails' kick
------------------------------------------

The hold_gains bench first judged the gain ratio 20 ps before CLKC rises,
the instant at which the model bench reads its gains. There the signal gain
exceeded the reference gain by +1.59 % (tt), -1.30 % (ss) and +3.03 % (ff),
which would place transition 15 5.5 mV in, 4.6 mV out and 10.3 mV in
(hold_gains bench, nominal points). 0.3 ns into evaluation, after the tails'
kick, the ratio is -0.13, -1.06 and -0.01 %, and transition 15 sits 0.45,
3.76 and 0.02 mV out. The comparators decide after the kick, so the row
hold_gain_error reads there. The model still takes its gains before the
kick.

29. Held-gain residue beyond its budget line at ss
--------------------------------------------------

The threshold budget gives 3 mV to the gate-load, wiring and kick residue
between nets. Transition 15 sat 3.76 mV out at ss and 4.40 mV out at ss,
1.08 V, 85 C, because the reference gain exceeded the signal gain by 1.1 to
1.2 % (hold_gains bench at ss, and make crossings). A row on the 3 mV line
would fail at ss, so hold_gain_error holds the residue to the 11 mV that the
budget leaves for all systematic errors, and the 3 mV line stays open
(signoff/pending, hold_gain_residue). With the array's extracted buses in
the front-end subcircuit the ss figure is 1.45 mV (hold_gains bench, ss).

30. Floating comparator tails recharging from the held nets
-----------------------------------------------------------

After each evaluation the tail of every comparator stops near the clamp
level and recharges through its units in weak inversion during reset,
track and hold. The gate charge of a unit follows its channel, so a held
net moves by::

    dV = N * dQ / C

with N the gates on the net, dQ the charge each gate still gives up after
the CLKC edge and C the net's capacitance (7.9 pF of cap_cmim plus the gate
load on SP). In the settling deck at ss (old cell, run A) the tail of cell 8
rose from 0.547 V at PH2 to 0.630 V at the CLKC edge and that of cell 15 by
105 mV. The recharge share of the error at the edge, run B less run C, was
-7.5 mV on SP, -5.5 mV on RP, -0.9 mV on CM, -0.6 mV on RN and -0.4 mV on
SN at ss, and -17.5, -14.4, -3.4, -0.9 and -1.8 mV at ff. On SP this is
0.59 fC a gate. The nets whose gates sit highest with the deck's input (SP
at 1.09 V, RP at 1.07 V) lose most, because their units are nearest to
inversion.

Two pMOS devices (1 um, L = 0.13 um) from DL and from DR to the tail, gated
by CLK, now pull the tail up to the precharged drains in reset. Every unit
then has no drain-source voltage and a gate below its source, so it holds
no channel charge, and nothing is drawn from the held nets once hold
begins. Their wells sit on DL and DR because the input stage has no VDD
pin. Runs B and C then agree within 0.01 mV on every net at ss and ff.
The tail is 7 mV (ss) and 11 mV (ff) below VDD as hold begins and still
rises by about 25 mV before CLKC, which moves no held net because the units
are off.

31. Hold paths at the CLKC edge
-------------------------------

With the tails fixed, the residue at the edge is the settling of the hold
paths::

    v = dV * exp(-(t_edge - t_on) / tau),   tau = R_loop * C_loop

For RP the loop runs from REFP through the swap switch, the two halves of
the net in series (C_loop about 1.13 pF) and the fixed switch to REFN. The
swap switch was a plain nMOS whose source sits at 0.35 V, which measured
72 ohm at ss against 23 ohm at tt (DC, 64 um), so the loop was about
163 ohm at ss with the 50 and 17 ohm sources, tau near 0.18 ns, and RP was
2.3 mV short at ss and 4.7 mV at ff (run C). The swap switch is now
bootstrapped, and with the sources at most 3 and 1 ohm the loop is about
45 ohm at ss (tau near 50 ps). RP is then within 0.18 mV at ss.

At ff the signal nets were held back by the track switch. The track
bootstrap discharges the switch gate through B10 (1 um), about 0.3 pF from
VIN + 0.9 VDD at about 0.5 mA, so the gate was still 0.43 V above VINN at
the CLKC edge, 0.26 ns after PH2, and the bottom plate of SP sat between
VINN through the track switch and VCMI through the hold switch. SP was
2.3 mV short at the edge even with VCMI at 0.4 ohm, and 9.7 mV with 7 ohm.
B10 is now 4 um in both track bootstraps, the gate falls below VINN 0.1 ns
after PH2, and the largest gate-to-X voltage of B9 at ff is 1.16 V against
1.32 V (track_hold bench, ff). The previous-sample coefficient at ss fell
from 2.12 % to 1.82 % with it (settling deck, run D).

The errors at the CLKC edge, in mV against the value 9.9 ns into a
stretched hold (settling deck, run B, schematic, by hand with
sizing/kit.py), are given below. Before is the tree at 2a67e08 with the
sources at 7, 17 and 50 ohm. After has the sources at the tops of their
ranges (VCMI 0.4 ohm, REFN 1 ohm, REFP 3 ohm, VCM 50 ohm, inputs 25 ohm).

.. list-table::
   :header-rows: 1

   * - corner, design
     - CLKC after PH2
     - SP
     - SN
     - RP
     - RN
     - CM
   * - ss, before
     - 0.58 ns
     - -8.56
     - -1.53
     - -7.89
     - +0.62
     - -0.91
   * - ss, tail reset alone
     - 0.59 ns
     - -1.08
     - -1.10
     - -2.25
     - +1.18
     - 0.00
   * - ss, after
     - 0.59 ns
     - +0.04
     - +0.04
     - -0.18
     - +0.03
     - 0.00
   * - ff, before
     - 0.25 ns
     - -27.2
     - -9.53
     - -19.2
     - +3.90
     - -3.54
   * - ff, tail reset alone
     - 0.26 ns
     - -8.44
     - -6.90
     - -4.34
     - +4.71
     - +0.02
   * - ff, after
     - 0.26 ns
     - +0.04
     - +0.04
     - -0.06
     - +0.06
     - 0.00

32. Kick balance on tuned pin impedances
----------------------------------------

When the tails turn on, every held net gives up a charge in proportion to
the gates it serves, and that current returns through its bottom plates.
The droop of net x is::

    v_x(t) = -Q_x(t) / C_x - (R_switch,x N_x + R_bus,x N_x + R_pin N_pin) i(t)

with Q_x and C_x both in proportion to its N_x gates and i the kick current
of one gate, so the nets droop alike when every R N term matches. The
first cut matched them with the pins: the switches gave 460 to 650 ohm
times the gates at tt and VCMI, REFN and REFP added 1470, 1428 and 1400
(7 ohm times 210 gates, 17 times 84, 50 times 28), three quarters of each
path. The CM bottom plates sat on VSS with no path at all, and the RP swap
switch, a plain nMOS at 0.35 V, measured 653, 2015 and 446 ohm times its
gates at tt, ss and ff against 560, 684 and 569 for the switches at 0 V
(DC, 1 mA, exploration).

Every return path is now a switch scaled to its units, about 450 ohm times
the gates at tt: the VCMI hold switches (4.4 ohm, 15 units, 462), the RP
swap switch, bootstrapped (52 um, 448), the RN swap and fixed switches
(40 um, 448) and an always-on 140 um switch from the CM bottom plates to
VSS (448). The switches at 0 V have their gates at VDD and the others are
bootstrapped. Their resistance per width, measured at each corner, puts
the bootstrapped kind 13 to 17 % above the plain kind at ss and 9 to 14 %
below it at ff, against equal at tt. The array buses were first estimated
at 71 ohm times their gates (TopMetal1, 0.68, 1.29 and 0.73 ohm on the
signal, reference and CM nets); the front-end subcircuit now carries the
extracted Metal3 straps of the drawn array instead (item 26), about 1700 ohm
times the gates on every net, equal across the five. Each pin's range stops at 84 ohm times the gates it serves:
VCMI 0 to 0.4 ohm, REFN 0 to 1 ohm, REFP 0 to 3 ohm.

The thresholds at the two worst combinations of the range ends are given
below, in mV, at the nominal point of each corner without mismatch
(thresholds bench, schematic, with the sources changed in a copy of the
tree). VCM was at 50 ohm and the inputs at 25 ohm in every run.

.. list-table::
   :header-rows: 1

   * - corner
     - VCMI, REFP, REFN
     - threshold 1
     - threshold 8
     - threshold 15
     - worst
   * - ss
     - 0, 3, 1 ohm
     - -21.1
     - +0.5
     - +20.3
     - -21.1 (threshold 1)
   * - ss
     - 0.4, 0, 0 ohm
     - -22.0
     - +0.5
     - +22.0
     - +-22.0 (thresholds 1 and 15)
   * - ff
     - 0, 3, 1 ohm
     - -2.5
     - +0.5
     - +2.5
     - -2.5 (threshold 1)
   * - ff
     - 0.4, 0, 0 ohm
     - -4.2
     - -0.8
     - +4.1
     - -4.2 (threshold 1)

Both ends stay within 25 mV at both corners, and the two ends differ by at
most 2.2 mV at ss and 1.7 mV at ff. These runs predate the extracted buses
and the wider track switches of item 36; make pin-ends repeats them on the
present design (doc/pin_ends.txt, datasheet section 4). The ss errors grow with the threshold,
as the previous-sample memory of item 19 makes them. Zero was 1 mohm in
these runs. The zero ends of VCM and the inputs, tt, the crossings and
mismatch were not run at the range ends.

33. Decision time with the tail reset
-------------------------------------

With the tail reset of item 30 the tail starts each evaluation at VDD and
must fall by about 0.45 V at ss before the units conduct. The decision
bench at ss read 1.39 ns at 0 C and 1.61 ns at 85 C against 1.32 and
1.54 ns before, which misses the 1.6 ns row. The energy bench read 1085 fJ
a comparison at tt against 1029 fJ, and the offset bench 5.57 mV over 24
samples at tt against 5.07 mV. A tail switch of 6 um (ng = 3) instead of
4 um brought the decision at ss and 85 C back to 1.52 ns.
The wider tail switch was not kept. It read 5.83 mV of offset at tt (24
samples) and 1038 fJ, so it trades the decision margin for offset, and it
resizes a device of the cell that is being drawn.

34. Decision bisection without warm-up cycles
---------------------------------------------

The decision bench was run as one transient with no warm-up cycle at each
new bisection input, each input set as track begins (24 cycles, 725 s of
CPU for both temperatures at ss, against 1278 s with two warm-up cycles).
At 85 C every threshold and time_ns (1.5388 ns) were unchanged. At 0 C the
thresholds of cells 1 and 15 moved by 0.59 mV (-356.787 to -356.201 mV and
its mirror), six times the 0.1 mV resolution, and time_ns rose from 1.3223
to 1.3272 ns. The outermost cells still carry the previous input's state
after one cycle, so every bisection input keeps two warm-up cycles. The
bench is now one transient a temperature of 42 cycles, paused after every
measured cycle, and reproduced the figures of the 18-run deck (1.3223 and
1.5388 ns at ss) in 1278 s of CPU against 1511 s.

35. Converter ramps at twice the front end's cost
-------------------------------------------------

With any XSPICE A device in the netlist, ngspice 45 reduces trtol to 1 for
the whole circuit. A 12-cycle cut of the ss ramp64 deck took 3111 accepted
and 1006 rejected time points and 14280 Newton iterations. The same counts
came with the encoder replaced by one adc_bridge on a static source, and
with no encoder at option trtol=1. Without the encoder the counts were
1720, 237 and 7580. Restoring trtol with set xtrtol=7 cut ramp128 at tt from
956 to 561 s of CPU with the same codes, reversals and DNL, but moved
power_pin_vcm_mw by -0.75 % and power_pin_clk_mw by -0.54 %. The ramps
therefore keep the tighter trtol that the encoder brings.

36. Previous-sample memory, second attempt
------------------------------------------

Item 22 widened the top-plate reset and signal track switches 1.6 times and
kept nothing, because the wider track switches slowed the signal nets at
the CLKC edge. With the tail reset of item 30 and the faster track
turn-off of item 31, the same widening (every reset switch, both track
switches with their bootstraps, and the PH1E pair at 24 and 100 um) leaves
every held net within 0.06 mV of its final value at the CLKC edge at ss
and ff (settling deck, run B). The previous-sample coefficient falls from
1.78 % to 0.51 % at ss and from 0.15 % to 0.05 % at ff (run D), the clock
and track-and-hold supply rises from 1.66 to 2.08 mW at ss, and the
evaluation window at ss shrinks from 1.627 to 1.605 ns. The thresholds
bench at the ss nominal point then reads errors of -5.3 to +5.5 mV against
-15.8 to +15.9 mV (front-end buses in place), in 67 cycles. The widening
was kept: it serves the threshold rows, which are the quantizer's main
figure, while the power row it costs already fails.

37. Contradicting decisions near a threshold
--------------------------------------------

In the sign-off run of 2f04269, the threshold search of sample 4 at ss
stopped because comparator 15 decided positive at 355.51 mV after a
negative decision at 355.90 mV, and in make pin-ends the search at ss with
VCMI at zero stopped because comparator 1 decided negative at -354.6 mV
after a positive decision at -355.4 mV. Both probes of each pair followed
their mirror samples within 10 mV, which at 0.51 % memory moves a held level
by at most 0.05 mV, so the 0.4 and 0.8 mV contradictions are not the
track-and-hold memory. The search bounds a threshold by decisions alone and
reports none from such a pair, so the rows of that sample are missing. The
cause (the latch's dependence on its previous decision, the kick of cells
that decide earlier, or the tail reset's level at the start of evaluation)
has not been found.

The decisions near a transition therefore depend on more than the level and
its mirror sample, over a band narrower than the 1 mV window of the search.
The search first let the two ends of a bracket cross by up to 1 mV and
reported the edge of the crossed band farther from ideal. Sample 4 at ss,
rerun from the sign-off run's header, then ended in 92 cycles with one
contradiction of comparator 15, a band of 0.39 mV, and errors of -12.85 to
+12.50 mV (343 s of CPU). Crossing the ends drops the bracket's far end,
so on the side towards ideal the report could move inwards by up to the
window. A decision that contradicts the bracket by up to 1 mV now moves no
end and joins a band beside it, and the report is the edge farther from
ideal of the bracket and the band together, which is never nearer ideal
than the bracket alone. A contradiction wider than 1 mV still stops the
search. The bench prints the contradictions and the widest such span, and
the search writes its probes, one line a cycle, beside the run
(probes_search.txt). The sign-off run of 2f885f4 saw no contradiction in
its 48 samples.

38. Power against the 3 mW row
------------------------------

The power row counts three shares, each proportional to the sample rate::

    P = fs * (E_clock + 15 * E_comparison + E_pins)

with E_clock the clock buffer and the track-and-hold switches and their
bootstraps, E_comparison the energy of one comparison and E_pins the charge
that the VCMI, REFP, REFN, VCM and CLK buffers source from VDD. The sign-off
run of 2f04269 (ramp128 bench, tt, schematic) gives 2.69 mW for the clock
and switches, 3.02 mW for the array, 0.02 mW for the latches and 2.18 mW for
the pins (VCMI 1.30 mW, REFP 0.56 mW), 7.90 mW in all. The array alone
exceeds the row, and the energy bench's 1074 fJ a comparison gives
3.2 mW at 200 MS/s. The pins carry the kick of the tails back to the held
nets, so they scale with the same unit gate area that holds the offset,
and the clock share scales with the switches that hold the previous-sample
memory (item 22).

The attempts that moved the power are recorded with the shares they
address: the comparator's energy in items 5, 13, 16 and 17 (1186 fJ down to
1029 fJ with the drain clamp, each smaller first stage raising the offset
that the offset row already misses), and the track and reset switches in
items 22 and 36 (the switches before item 36 drew 0.42 mW less at ss, with
a previous-sample coefficient of 1.78 % against 0.51 %). A
converter within 3 mW needs about 400 fJ a comparison with the clock and
pins at about 1 mW together, which asks for a smaller unit capacitor and a
comparator whose offset holds with less gate area. Neither fits the present
offset and threshold rows, so the power row stays open in signoff/pending
with 7.90 mW.

39. Decision bench with the array's CLKC straps
-----------------------------------------------

The decision bench loaded CLKC with 60 fF of estimated wiring, while the
drawn array's CLKC straps carry 507 fF and 41 ohm (the front-end
subcircuit has them). With the straps in the bench, the clock buffer's CLKC
driver (14 um nMOS, sized at about 47 um per pF for 0.3 pF) rose slower, and
the worst decision at ss went from 1.32 to 1.44 ns at 0 C and from 1.53 to
about 1.64 ns at 85 C, after CLKC had fallen, so no cell decided within the
evaluation window of 1.62 ns (decision bench, runs dec_clkc). The driver's
load is the straps and fifteen cells' clock gates (about 15 um each), about
1 pF in all.

A 48 um driver with its predriver at a third made the fifth delay inverter
(0.5 um) drive 32 um of predriver gates, so EV rose late, the window shrank
to 1.16 ns and no cell decided at either temperature (run dec_clkc48). The
kept sizing doubles the driver to 28 um and triples the last delay inverter
to 1.5 um, which gives 1.36 ns at 0 C and 1.58 ns at 85 C (run dec_clkc28).
The model's comparator bench now takes the same clocks and CLKC straps from
benches/make_decision.py. On the design of the sign-off run of 2f885f4 it
then gives ENOB 3.651 to 3.934 bit over the 24 ss samples and a model
agreement of 0.046, 0.087 and 0.050 LSB at tt, ss and ff (model bench, run
model_final), against 3.652 to 3.938 bit and 0.042 to 0.088 LSB with 60 fF
on CLKC in that sign-off run.

40. Bad-input run reading CLKC under the wrong name
---------------------------------------------------

The first two whole runs of make bad-input stopped at the end of their
transients (about 6 minutes each) on a missing vector, because CLKC and
CLKD are ports of the front end and are named xadc.clkc and xadc.clkd inside
the converter, not xadc.xfe.clkc. Each phase now has its own path, and a
2-sample run (9 cycles, 80 s) goes ahead of any whole run.

41. Bad-input codes judged against the source
---------------------------------------------

Judged against the source voltage, 8 of 32 in-range codes fell outside
0.5 LSB, all on the steep parts of the sine. The signal bottom plates lag
the source by about 200 ps, as (25 + 9 ohm) x 7.9 pF = 0.27 ns predicts, so
the run now judges each code against the held bottom-plate difference when
the top plates open, and prints the lag on its own.

42. Terminal voltages read during start-up
------------------------------------------

The worst terminal voltage first read 1.55 V at 1.48 ns, while the circuit
was still leaving its operating point. The first two cycles are now left
out, and the figures come from the periodic state.

43. Output latency taken as two edges
-------------------------------------

The bad-input run first paired each code with the sample two edges before
it. The code read before clock edge n + 3 belongs to the sample taken at
edge n, and with that pairing no code was wrong. The datasheet's ramp plot
had the same error (its transfer sat about 13 mV to the right) and is drawn
with the corrected pairing.

44. Decision time of the drawn comparator, by stage
---------------------------------------------------

A decision takes::

    t_d = t_T + t_I + t_R + t_O

where t_T = C_T dV_T / I_MT is the tail falling about 0.45 V after its
reset, t_I = C_D (VDD - V_R) / (I_T/2) is DL falling to the release level
V_R of about 0.5 V, t_R = (C_X / g_m) ln(dV_X1 / dV_X0) is the regeneration
of XL and XR and t_O = C_O (VDD/2) / I_NOP is the output inverter. At ss and
0 C, with the layout of 6b8b100, DL fell at 0.72 V/ns, so I_T/2 was about
190 uA with 74 fF of wiring on about 190 fF of devices. The regeneration
time constant was 119 ps (161 ps at 85 C), which with C_X of about 84 fF
(31 fF of wiring) gives g_m of 0.71 and 0.52 mS, against 0.66 and 0.55 mS
from the operating point of XPL. Wiring made 28 % of the load of DL, 80 % of
TAIL, 37 % of XL and 82 % of OUTP. One decision of comparator 15 (single
decision deck, 5 mV beyond 356.8 mV, CLK high stretched, extracted) took
1.828 ns against 1.112 ns on the schematic. Removing the wiring of one net
group at a time saved 0.385 ns on XL and XR, 0.264 ns on OUTP and OUTN,
0.142 ns on DL and DR, 0.104 ns on TAIL and at most 0.012 ns on any other
net, so the regenerating nodes and the outputs cost far more per fF than
the larger wiring of DL and TAIL.

45. Output lanes on the far side of the cell
--------------------------------------------

The lanes of each twin pair were assigned by name, so OUTP took the right
lane while XNOP sat in the left half, and its tracks crossed the cell twice
(22.2 fF). With each left net on the left lane OUTP carries 9.6 fF, and the
single decision fell from 1.828 to 1.727 ns at 0 C and from 2.138 to
2.028 ns at 85 C. Kept.

46. Latch nodes in a centre gap
-------------------------------

XL's tracks reached from the edge lane to XNR in the right half. The latch
and pMOS rows now leave a 1 um gap at the centre that carries the XL, XR,
OUTP and OUTN lanes, and the clock inverter and latch tail are drawn as
halves at the row ends. With XL innermost, XL carried 20.0 fF (6.15 fF of it
to XR) and the decision took 1.609 and 1.883 ns. With OUTP innermost, XL
carried 16.7 fF and the decision took 1.562 and 1.828 ns. With the gap's
lanes 0.8 um apart, XL carries 16.3 fF and OUTP 5.6 fF, and the decision
takes 1.530 and 1.794 ns. Kept.

47. Output inverter nMOS of 2 um
--------------------------------

XNOP took 0.43 ns from XL at VDD/2 to OUTP at VDD/2. A 2 um device trips
lower on the slowly rising XL, and the decision fell to 1.436 ns at 0 C and
1.678 ns at 85 C. The offset sigma is 5.63 mV at tt (24 samples, schematic)
against 5.60 mV, and the energy 1082.0 fJ against 1074.0 fJ at tt on the
schematic. Kept.

48. Latch pMOS pair of 12 um
----------------------------

A 12 um pair (ng = 4) took the decision to 1.263 and 1.448 ns and a 9 um
pair to 1.269 and 1.476 ns. The 12 um pair with the 2 um output nMOS read
5.90 mV of offset sigma at tt (24 samples, schematic) against 5.60 mV,
because the pair then wins the race against the release devices before the
first stage has gained. Not kept.

49. Drain and tail tracks spaced apart
--------------------------------------

The unit rows' DL, TAIL and DR tracks were 0.5 um apart, which gave DL 25 to
30 fF of coupling to TAIL. At a 1 um pitch DL carries 55.9 fF and TAIL
85.3 fF, and with an empty lane's space either side of the DL and DR lanes,
50.4 fF and 77.1 fF. With the 12 um pair the decision went from 1.263 and
1.448 ns to 1.226 and 1.409 ns, then 1.219 and 1.404 ns. Kept.

50. Clock crossing the cell once, and a wider tail switch
---------------------------------------------------------

CLK was a full-width track in four channels, 44 fF a cell. It now crosses
the cell only in the clamp row's channel and reaches the other rows from
the edge lanes, for 34.0 fF. About 840 fF more on CLKC, standing in for the
other fourteen cells, slows one decision by 0.145 ns at 0 C and 0.138 ns at
85 C, so the CLKC edge takes part of the decision time. With the 12 um
pair, a 6 um tail switch brought the decision to 1.132 and 1.294 ns and an
8 um switch to 1.084 and 1.230 ns. The decision bench on the extraction at
ss with the 12 um pair and the 8 um switch read 1.512 ns at 85 C (916 s of
CPU), but the offset sigma was 6.42 mV at tt (24 samples, schematic)
against 5.60 mV. With mismatch on one group alone, the units gave 3.12 mV,
the release pair 3.36 mV and the pMOS pair 3.51 mV. The pair and the tail
switch are back at 6 um and 4 um, because the offset row already misses.

51. Decision time with the kept changes
---------------------------------------

With items 45 to 47, 49 and the clock crossing of item 50, the extracted
wiring is DL and DR 50.7 fF, TAIL 77.1 fF, XL 16.1 fF, XR 16.4 fF, OUTP
5.9 fF, OUTN 6.0 fF, CLKB 50.5 fF and CLK 34.6 fF. One decision takes
1.372 ns at 0 C and 1.616 ns at 85 C, with a regeneration time constant of
96 and 130 ps, and DL falls at 0.88 V/ns. The decision bench on the
extraction at ss (with the 14 um CLKC driver and 60 fF on CLKC) read 1.61 to
1.77 ns at 0 C where a decision came, 104 timed cycles gave none, and at
85 C no cell decided before CLKC fell (1871 s of CPU for both
temperatures). offset_nominal on the extraction is -0.19, -0.12 and
-0.21 mV at tt, ss and ff, and the energy 1266.1 fJ at tt on the extraction
against 1348.7 fJ before. The layout key stays off in signoff/flash4.toml.

52. Model levels from interpolated imbalances
---------------------------------------------

The model bench took each comparator's level from the imbalance of the
array on hold nets driven through 50 ohm, interpolated between mid-codes.
Its levels sat outside the front end's by an amount that grew with k-8,
-10.1 mV at threshold 1 and +13.7 mV at threshold 15 at tt (0.27 LSB), and
-21.1 mV at threshold 1 at ss (0.42 LSB). The interpolation misses the latch
offset, and driven nets are not held as the converter holds them. Every
level now comes from decisions of the comparator on its own floating held
nets (benches/model_comparator.py).

53. Comparator bisection at twice the budget
--------------------------------------------

A bisection of all fifteen cells at once took 18 cycles and 72 to 79 s of
CPU at tt and ss, 8 steps from +-50 mV to 0.39 mV with each probe after its
mirror and two warm-up cycles first. The model bench would then have cost
about 64 CPU-minutes in CI against 59 before. Its levels matched the present
bench within 0.4 mV. The bench now places its probes from decision times.

54. Decision-time estimate biased toward the first probe
--------------------------------------------------------

After the two bracketing probes, 5 to 10 mV from the threshold, the
estimate from t = t0 - tau ln|v - T| was 0.5 to 0.95 mV off at ss, always
toward the first probe, and a step of one window from the near end then
took 6 probes (13 cycles). Steps after a missed estimate now start at two
windows, which gives 5 probes and 11 cycles at ss. The cause (a t0 that
depends on the side, as item 18 saw) was not separated.

55. Metastable window from each cell's own timing at ss
-------------------------------------------------------

With 5 probes, most cells at ss had only two timed decisions, because probes
within about 1.2 mV had not decided when read, and the fit of each cell's
own timing failed. tau is now fitted over all cells with an intercept each:
102 ps (tt), 187 ps (ss) and 79 ps (ff). The median metastable window at the
gates is 2.2 uV, 2.47 mV and 19 nV.

56. One-term compression fit
----------------------------

Fitting the pair compression alone, a M(7-M)/12.25, left +-2.7 mV of offset
at M = 7 at tt. The errors grow with k-8 by 0.96 % (tt), 0.86 % (ss) and
0.99 % (ff) of the held reference, and the reference common mode is held
1.9, 1.3 and 2.6 mV above the signal's, so a common-mode term is fitted
beside it. The implied sensitivities (5.0, 6.4 and 3.8 per volt, and 1.9 per
volt with the planted track-and-hold fault's -16.6 mV step) are not alike,
so the term also carries something other than common mode.

57. Kick of cells that decide earlier not in the model
------------------------------------------------------

The comparator bench holds each cell on its own nets, so it carries only its
own kick. The front end less the model, in mV for cells 1 to 15, was:

- tt: -0.91 +1.24 +2.23 +2.11 +1.67 +0.75 +0.52 +0.81 -0.58 -0.74 -1.61 -2.11 -2.18 -1.24 -0.34
- ss: -3.31 -1.06 -0.18 +0.38 -0.18 -0.15 -0.36 +0.19 +0.35 +0.15 +0.23 -0.43 +0.13 +1.11 +3.45
- ff: +0.86 +2.78 +2.65 +3.25 +2.25 +2.29 +1.59 +0.19 -1.58 -2.28 -2.18 -3.24 -2.59 -3.01 -1.28

The model's kick term c_k is zero, because no bench of the kick between
cells exists yet. The front end reports the farther edge of its 1 mV
window, so up to 1 mV of any outward gap is its own.

With the 28 um CLKC driver of item 39 and the array's CLKC straps in the
decision bench, the extracted comparator at ss read 1.63 to 1.84 ns at 0 C
where a decision came, against a window of 1.63 ns, and no cell decided
before CLKC fell at 85 C (run dec_ext_clk28, with the layout key set in a
configuration under build/ that is not committed).

58. Bootstrap terminals beyond VDD at turn-on
---------------------------------------------

make bad-input found terminal pairs of every bootstrap at 1.45 to 1.53 V
against VDD 1.2 V at tt, for 60 to 90 ps a cycle, with an in-range input as
with an over-range one. A 2-sample in-range run at tt (run q_base) shows one
mechanism in all four bootstraps. B1 lets go of B as PH rises, and B is then
held only through the capacitor to T, which B2 holds at VDD through roughly
150 ohm. B4 conducts as soon as PH passes Vt, while B6 holds P at VDD until
PH nears VDD-Vt, and B7 empties P into B. B and T therefore rise 0.21 to
0.27 V while G is still at 0 V (SP track at 13.866 ns: B 0.269 V, T
1.443 V), which is 1.45 V from drain to gate on B2. Once B5 conducts, the
switch gates draw their charge through the capacitor. On the hold
bootstraps nothing feeds B until G passes the input plus Vt, so B and T
slide down together and P follows B (26.508 ns: B -0.342 V, P -0.329 V),
which is 1.53 V on B6 and 1.46 V on B4.

With T = B + Vc (Vc 1.17 to 1.18 V at tt), T-G stays within VDD only while B
leads G by less than about 25 mV, and B stays above VSS only while G's
charge enters B from a positive node. A wide B2 does both, because it holds
T at VDD, and so B near VSS, until G passes VDD-Vt. The kept sizes widen B2
twelvefold (sixteen on VCMI), halve the track B4, widen the hold B4 to 10 um
(VCMI) and 1.5 um (REFP) and raise the REFP P capacitor to 3 um by 3 um.
make bad-input then gives 1.253 V (tracks), 1.258 V (VCMI) and 1.262 V
(REFP) at tt, 1.13 to 1.14 V against 1.08 V at ss and 1.37 to 1.38 V
against 1.32 V at ff (in range). The rest is edge coupling and the phases'
own overshoot (PH1_B reaches 1.231 V at tt, seen by B1 and B10). The wide B2
costs 18 mV of track boost, and the previous-sample memory at ss rose from
0.520 % to 0.553 % (settling bench). Open.

59. Wider hold B4 alone
-----------------------

B4 at 20 um (VCMI) and 3 um (REFP) kept B above VSS but lifted it earlier,
so T-G on B2 rose to 1.49 V (VCMI), with the tracks unchanged at 1.45 V
(run e1).

60. Faster P without its capacitor
----------------------------------

Doubling every B7 and removing the P capacitors on top of item 59 gave
1.39 V (tracks), 1.48 V (VCMI) and 1.46 V (REFP), all T-G on B2 (run e2).
P overshot VDD by 85 mV, and B still rose 0.19 V ahead of G.

61. B4 gated by the inverse of P
--------------------------------

With B4 opened only after B5 conducted, B still rose 0.23 V ahead of G from
P's charge through B7, and then dipped to -0.35 V before the inverter
turned B4 on, 1.50 to 1.57 V on the inverter's pMOS (runs e3 and e4).

62. Wide B2 with the hold B4 at 2 um
------------------------------------

B2 four times wider on the first sizes brought the tracks to 1.33 V, but
the VCMI B still dipped, 1.44 V on B6 (run e6).

63. B2 width against boost
--------------------------

On the sizes of item 60, B2 four times wider gave 1.30 to 1.35 V (run e5)
and twelve times 1.28 to 1.31 V (run e7). With B7 back at its first width it
gave 1.26 to 1.28 V, limited by P's overshoot on B5, at 33 mV less track
boost (run e8). Six times, with the P capacitors, gave 1.31 to 1.33 V (run
e10).

64. B2 without B4
-----------------

Removing B4 from run e8 raised the boost but let B and P dip below VSS
again, 1.36 V from VDD to P on the REFP B6 (run e12).

65. Wider B6 against P's overshoot
----------------------------------

Tripling B6 left P-G at 1.28 V (run e14). The P capacitors brought P within
1.27 V (run e13), and the REFP one at 3 um by 3 um within 1.25 V (run e15).

66. Track B4 at 9.6 um with the wide B2
---------------------------------------

With the wide B2 the first track B4 lifted B earlier, so B2 returned more of
T's charge to VDD. T-G rose to 1.266 V and the track boost fell from 0.956
to 0.919 V (run e16).

67. Track B9 at turn-off
------------------------

At turn-off of the track switches X falls ahead of G, so B9 sees 1.27 V
against VDD 1.08 V at ss (in range) and up to 1.35 to 1.36 V over range at
tt. The figures are the same on the old and new sizes (16-sample cm_high
runs at tt, 32-sample in-range runs at ss), so the turn-on excursions had
hidden them. Open.

Runs e1 to e16 and q_base are 2-sample in-range runs of make bad-input's
bench at tt (9 cycles) with a trial track_hold.spice, unless another case is
named.
