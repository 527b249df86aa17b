flash4 datasheet
================

flash4 is a 4-bit, 200 MS/s flash quantizer for the coarse stage of an
ultrasound receive ADC, built from sg13_lv devices of IHP SG13G2. It has no
resistor ladder. Each of its fifteen comparators embeds its threshold in the
input stage of a clocked latch, where seven signal units and seven reference
units a side share one tail, and the fifteen cells differ only in the metal
that wires their reference units. The comparator and the array are drawn
(section 8), but the quantizer's figures below come from the schematic, with
the array's straps at their extracted loads and no wiring inside the
comparator, or from the model where they say so. Each names the bench and
corner that produced it.

1. Operation
------------

The track-and-hold samples the input on five nets of cap_cmim, one 525 fF
unit for every seven comparator gates (75 fF a gate). Every top plate is reset
to VCM in track and floats in hold. The signal bottom plates track VINN and
VINP and move to VCMI in hold, so SP and SN carry the sampled difference
around VCM. Half of the capacitance of RP swaps from REFN to REFP at the hold
edge and half of RN from REFP to REFN, which places the reference difference
on RP and RN without a common-mode step. The CM net and the fixed halves of
RP and RN stay on their levels.

Comparator k has M = |k-8| reference units a side on RP or RN, with the sign
of k-8, and 7-M on CM. With a common source node and equal units, its
differential current is proportional to 7 (SP-SN) - M (RP-RN), so it trips at
M/7 of the reference, (k-8) x 50 mV at the input. An SR latch holds each
decision for the encoder, which registers the thermometer code, corrects
bubbles with a 3-input majority and counts the ones. The output is valid two
clock cycles after the sampling edge.

2. Pins
-------

The pins and their levels are listed below. VDDCK, VDDA and VDDL are pins of
the one supply, kept apart so that each part's power can be measured.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - source impedance
   * - VDDCK, VDDA, VDDL, VSS
     - supply
     - 1.08 to 1.32 V
     -
   * - VINP, VINN
     - input
     - 0.7 V common mode, 0.8 V peak-to-peak differential
     - 0 to 25 ohm a leg
   * - VCMI
     - input
     - 0.7 V, within 3 mV of the input's common mode
     - 0 to 0.4 ohm
   * - REFP
     - input
     - 0.35 V
     - 0 to 3 ohm
   * - REFN
     - input
     - 0 V, the reference ground
     - 0 to 1 ohm
   * - VCM
     - input
     - 0.9 V
     - 0 to 50 ohm
   * - CLK
     - input
     - 0 to VDD, 200 MHz, 50 % duty cycle
     - 50 ohm, 50 ps edges
   * - RST_N
     - input
     - 0 to VDD, active low
     -
   * - D[3:0]
     - output
     - 0 to VDD, binary, 5 fF load
     -

In hold, the kick of the comparator tails on every held net returns through
bottom-plate switches whose width is scaled to the units they serve, about
450 ohm times the gates served at tt, and through the array's straps. The
switches at 0 V (REFN and VSS) have their gates at VDD, and those at VCMI and
REFP are bootstrapped. Each pin's range keeps its source within 84 ohm times
the gates it serves (210 on VCMI, 84 on REFN, 28 on REFP), about a sixth of
the path. The ranges hold for the source impedance over the few hundred
picoseconds of the kick, so decoupling close to the pins counts toward them.
The benches use the top of every range (benches/conditions.spice), and the
other ends are run by make pin-ends (section 4).

3. Timing
---------

Every event is derived from CLK by the clock buffer. The sampling instant is
the fall of PH1E after the rising CLK edge. The times below are from the
rising CLK edge, taken with each phase loaded by the gate charge that it
drives in the converter plus 50 fF of wiring, and CLKC by the array on its
extracted straps (clock_buffer bench, schematic, run by hand with
sizing/kit.py).

.. list-table::
   :header-rows: 1

   * - event
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 85 C
   * - PH1E falls, top plates open
     - 0.22 ns
     - 0.34 ns
     - 0.16 ns
   * - PH1 falls
     - 0.30 ns
     - 0.45 ns
     - 0.22 ns
   * - PH2 rises, hold
     - 0.40 ns
     - 0.62 ns
     - 0.30 ns
   * - CLKC rises, comparators evaluate
     - 0.80 ns
     - 1.25 ns
     - 0.56 ns
   * - PH2 falls
     - 2.68 ns
     - 2.77 ns
     - 2.63 ns
   * - CLKC falls, comparators reset
     - 2.73 ns
     - 2.86 ns
     - 2.66 ns
   * - PH1 and PH1E rise, track
     - 2.80 ns, 2.82 ns
     - 2.96 ns, 2.99 ns
     - 2.72 ns, 2.73 ns

CLKC stays high for 1.94 ns (tt), 1.61 ns (ss) and 2.10 ns (ff), against a
decision time of at most 1.6 ns.

Every held net is settled when the comparators evaluate. The table gives
each net's distance from its final hold value at the CLKC edge, in mV, with
the real clock buffer, the array on its extracted buses and the sources at
the tops of their ranges (benches/settling.sp, run B, schematic, run by hand
with sizing/kit.py).

.. list-table::
   :header-rows: 1

   * - corner
     - CLKC after PH2
     - SP
     - SN
     - RP
     - RN
     - CM
   * - ss, 1.08 V, 0 C
     - 0.669 ns
     - +0.009
     - +0.009
     - -0.056
     - +0.008
     - -0.002
   * - ff, 1.32 V, 85 C
     - 0.278 ns
     - +0.017
     - +0.015
     - -0.041
     - +0.039
     - -0.003

The comparator tails are pulled up to their precharged drains in reset, so
no unit holds channel charge in hold and nothing is drawn from the held
nets before CLKC rises (doc/failures.rst item 30).

4. Performance
--------------

The table gives the figures of the last whole sign-off run on a clean clone
(signoff run signoff/flash4.toml at commit 2f04269, spec/values.csv), all
from the schematic except ENOB and the model's agreement, which come from
the model. Nominal points carry no mismatch, and sample rows give mean plus
3 sigma or sigma of 24 fixed-seed samples. The threshold rows gave no value
at ss in that run, because sample 4 stopped (see below), so their figures
were computed from the printed errors of the samples that ran.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - bench
   * - transition errors, worst mean plus 3 sigma
     - 29.7 mV (transition 14), 23 of 24 samples
     - ss
     - thresholds
   * - transition errors, worst mean plus 3 sigma of 24 samples
     - 29.3 mV (transition 3)
     - ff
     - thresholds
   * - transition errors, nominal, every probe after its mirror sample
     - -5.3 to +5.5 mV (ss), -2.9 to +3.5 mV (ff)
     - ss, ff
     - make pin-ends, all pins at the tops of their ranges
   * - comparator offset sigma, comparator 15, 24 samples
     - 5.60 mV (tt), 5.54 mV (ss), 6.17 mV (ff)
     - tt, ss, ff
     - offset
   * - decision time at 5 mV beyond threshold, worst cell
     - 1.32 ns (0 C), 1.53 ns (85 C)
     - ss
     - decision
   * - codes on a 64-sample ramp, reversals
     - 16, 0
     - tt, ss, ff
     - ramp64
   * - largest DNL on a 128-sample ramp
     - 0.076 LSB
     - tt
     - ramp128
   * - ENOB, -0.5 dBFS near Nyquist, 24 samples (model)
     - 3.34 to 3.78 bit
     - ss
     - model
   * - largest gap between model and transistor levels
     - 0.27 LSB (tt), 0.42 LSB (ss), 0.23 LSB (ff)
     - tt, ss, ff
     - model
   * - transition 15 from the held gains, 0.3 ns into evaluation
     - -4.0 mV (tt), +4.3 mV (ss), -4.1 mV (ff)
     - tt, ss, ff
     - hold_gains
   * - input-referred noise, an estimate from .noise
     - 0.50 mV (tt), 2.71 mV (ss), 0.38 mV (ff) rms
     - tt, ss, ff
     - noise
   * - energy per comparison
     - 1074 fJ
     - tt
     - energy

Sample 4 at ss stopped because comparator 15 decided positive at 355.51 mV
after a negative decision at 355.90 mV, two decisions that contradict each
other by 0.4 mV, and the search reports no threshold from such a pair. The
same happened to comparator 1 at one end of the pin ranges. The cause is not
yet known (signoff/pending, flash4:spec:threshold_*).

Every probe of the threshold search follows its mirror sample, as the samples
of a full-scale sine near Nyquist do, so the transition errors contain the
track-and-hold memory of such an input, 0.51 % of the previous sample at ss,
which moves the outer transitions out by about 3.6 mV there. The comparator
offset sets most of the mismatch term at both corners. The input common
mode of each mismatch sample sits 3 mV above VCMI for an odd seed and 3 mV
below it for an even one, so the 24 samples of each row hold both ends of
the range that the VCMI pin allows, and the shift enters the rows' mean and
sigma. The nominal points run at VCMI exactly.

The thresholds at the ends of the pin impedance ranges are given below,
nominal point without mismatch, VCM at 50 ohm and each input leg at 25 ohm
(make pin-ends, doc/pin_ends.txt, schematic). Zero is 1 mohm.

.. list-table::
   :header-rows: 1

   * - VCMI, REFP, REFN
     - ss, transitions 1 and 15
     - ff, transitions 1 and 15
   * - 0, 3, 1 ohm
     - the search stopped: comparator 1 decided negative at -354.6 mV after a
       positive decision at -355.4 mV
     - +3.5, -3.4 mV
   * - 0.4, 0, 0 ohm
     - -7.7, +7.7 mV
     - +1.7, -2.0 mV
   * - 0.4, 3, 1 ohm (the benches' own)
     - -5.3, +5.5 mV
     - +2.5, -2.9 mV

Where both ends were measured, a transition moves by at most 2.4 mV between
them. The search with VCMI at zero and the references at the tops of their
ranges stopped at ss on two decisions of comparator 1 that contradict each
other by 0.8 mV, which the search never reports as a threshold
(signoff/pending, pin_ends_elsewhere). The plots below were drawn by
doc/plots.py from the first cut's runs at tt and have not been redrawn.

.. image:: thresholds_tt.png

.. image:: ramp_tt.png

5. Power
--------

Power is measured during a 128-sample ramp at tt (ramp128 bench, sign-off
run of 2f04269) on the three supply pins and on every DC pin that a buffer must feed.
A pin counts the current that its buffer sources, which it draws from VDD.
The encoder runs in d_cosim and draws no current in ngspice. The table
compares the parts with the plan's budget.

.. list-table::
   :header-rows: 1

   * - part
     - measured
     - budget
   * - clock buffer with every track-and-hold switch gate and bootstrap (VDDCK)
     - 2.69 mW
     - 1.6 mW
   * - comparator array (VDDA)
     - 3.02 mW
     - 1.0 mW
   * - SR latches (VDDL)
     - 0.02 mW
     - 0.1 mW
   * - VCMI
     - 1.30 mW
     -
   * - REFP, REFN, VCM
     - 0.56, 0.12, 0.17 mW
     -
   * - CLK
     - 0.04 mW
     -
   * - total
     - 7.90 mW
     - 3.0 mW, with 0.3 mW of margin

The comparator array takes 1074 fJ per comparison (energy bench, sign-off
run), most of it
in recharging the first-stage drains and the tail through the 28 units. VCMI
returns the kick charge of the signal gates and the charge of the signal
bottom plates every cycle.

6. Track-and-hold
-----------------

The track_hold bench drives the block with ideal phases through 50 ohm, loads
it with the comparator array on its buses and its latches, and gives the
sources the impedances of benches/conditions.spice. At ss, 1.08 V, 0 C with VINP at 0.9 V and VINN at 0.5 V
(run C), the settled errors of each net are:

.. list-table::
   :header-rows: 1

   * - net
     - top plate against VCM, end of track
     - bottom plate against its source, end of track
     - bottom plate against its source, 0.6 ns into hold
     - bottom plate, end of hold
   * - SP
     - -0.44 mV
     - +0.35 mV
     - -0.40 mV
     - below 1 uV
   * - SN
     - +0.12 mV
     - -0.12 mV
     - -0.41 mV
     - below 1 uV
   * - RP
     - -0.38 mV
     - +0.19 mV
     - -3.42 mV
     - below 1 uV
   * - RN
     - -0.23 mV
     - +0.17 mV
     - +0.05 mV
     - below 1 uV
   * - CM
     - -0.27 mV
     - (on VSS)
     - (on VSS)
     - (on VSS)

The table above was taken before the RP hold switch was bootstrapped and
the reset and track switches were widened. With the input alternating
between full-scale levels every cycle, the held signal keeps 0.38 % of the
previous sample at tt (track_hold bench, run D, ideal phases), and with the
real clock buffer 0.51 % at ss and 0.05 % at ff (settling deck, run D). The
model applies this coefficient. Every terminal-to-terminal voltage stays
within VDD except the P node of the track bootstraps, which reaches 1.26 V
at tt for a few tens of picoseconds at turn-on (signoff/pending,
bootstrap_overshoot).

7. Range crossings
------------------

The shortest bench of each block was run once at four crossings of the
specification's ranges that the sign-off corners do not hold (make crossings,
schematic, nominal point, no mismatch, before the front-end buses and the
tail reset were added). These are fast and slow MOS at 1.08 V and 85 C, and
slow and fast MOS against the opposite passive corners. The corners are
defined in benches/crossings.toml, which CI does not run, and
doc/crossings.txt records every printed figure and sign-off's table. Every
row was met at every crossing, as the following table shows.

.. list-table::
   :header-rows: 1

   * - crossing
     - codes, reversals (ramp64)
     - hold_gain_error
     - memory
     - CLKC high
     - smallest phase gap
   * - ff, 1.08 V, 85 C, res and cap bcs
     - 16, 0
     - -1.09 mV
     - 0.23 %
     - 1.96 ns
     - 65 ps
   * - ss, 1.08 V, 85 C, res and cap wcs
     - 16, 0
     - +4.40 mV
     - 1.88 %
     - 1.65 ns
     - 92 ps
   * - ss, 1.08 V, 0 C, res and cap bcs
     - 16, 0
     - -0.45 mV
     - 1.04 %
     - 1.65 ns
     - 99 ps
   * - ff, 1.32 V, 85 C, res and cap wcs
     - 16, 0
     - +0.74 mV
     - 0.16 %
     - 2.11 ns
     - 44 ps

The offset of comparator 15 at the nominal point is zero by symmetry on the
schematic, so that row only shows that the cell decides both ways. The
evaluation window is narrowest with slow MOS, 1.65 ns against the 1.6 ns
decision time.

8. Layout
---------

The comparator is drawn by layout/comparator.py (gdstk). Its 28 input units
form four rows of seven, with a tied-off dummy at each row end. Every unit's
partner on the other side sits at its point reflection, and each side's
units have their centroid at the array centre, so a linear Vt gradient
cancels for every M (the script asserts it, and tests/test_layout_comparator.py
checks it). Signal and reference units alternate along every row. The latch,
clamp and pMOS rows are mirror images with the twin nets swapped, and each
twin pair of tracks runs between two VSS shields. The fifteen cells of
comparator_array are identical and abutted, and each cell's reference gates
reach RP, RN or CM through Via2 alone. The input straps are Metal3 at a
1.2 um pitch, their widths in proportion to the gates each net carries. The
sizes are given below.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
   * - comparator
     - 44.84 x 88.43 um
     - 3965 um²
   * - comparator_array
     - 674.9 x 88.43 um
     - 59,681 um²

signoff/comparator.toml (kind analog) runs KLayout's DRC with the kit's deck,
LVS of both cells against cells/comparator.spice and
cells/comparator_array.spice (Magic and netgen), extraction of capacitance
only, the offset_nominal row on the extracted comparator with its SR latch
load (-0.56 mV at tt, -0.47 mV at ss, -0.62 mV at ff), and a planted layout
fault (one cell's programming shifted by one
unit), which LVS of the array catches. layout/rules.py measures LU.b and the
wide-metal spacing rules on both layouts: the farthest N+ lies 17.07 um from
a substrate tie, and no wide-metal spacing is violated.

The extraction gives the array's straps the loads below (Magic, Metal3 at
0.088 ohm/sq). The front-end subcircuit (cells/front_end.spice) carries them
on the five nets and CLKC as one pi section each, with half the end-to-end
resistance of the parallel straps.

.. list-table::
   :header-rows: 1

   * - net
     - capacitance
     - per gate
     - straps
     - end to end, straps in parallel
   * - SP, SN
     - 580 fF
     - 5.5 fF
     - 4 x 0.46 um
     - 32.3 ohm
   * - RP, RN
     - 369, 374 fF
     - 6.6, 6.7 fF
     - 4 x 0.24 um
     - 61.8 ohm
   * - CM
     - 481 fF
     - 4.9 fF
     - 4 x 0.42 um
     - 35.3 ohm
   * - CLKC
     - 507 fF
     -
     - 3 x 0.24 um
     - 82.5 ohm

The drawn comparator is slower than its schematic. Its inner nets carry 10 to
50 times the wiring that the schematic estimated (DL and DR 73.8 fF against
3 fF, TAIL 100.6 fF against 2 fF, with the tail reset pair drawn). Before
that pair was added, a single decision 5 mV beyond the threshold of
comparator 15 took 1.90 to 1.96 ns at ss and 0 C and 2.22 to 2.29 ns at 85 C
(exploration deck), against the 1.6 ns limit, and the decision bench at ss
and 85 C on the extracted comparator saw no decision in its timed cycles. The quantizer's rows therefore still simulate the comparator's
schematic, which carries no wiring since LVS refuses estimated capacitors,
and the comparator must be resized for its drawn loads before its layout key
is set in signoff/flash4.toml (signoff/pending, layout_in_rows).

.. image:: comparator_layout.png

.. image:: comparator_array_layout.png

9. Open items
-------------

The rows not yet met, and the parts not yet built, are listed in
signoff/pending with their figures and reasons. The main ones are the
comparator offset, which also keeps the transitions outside 25 mV with
mismatch, the power (7.90 mW against 3 mW), ENOB and the model's agreement,
and the drawn comparator, whose wiring makes it too slow to carry the
quantizer's rows.
