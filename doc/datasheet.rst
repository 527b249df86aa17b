flash4 datasheet
================

flash4 is a 4-bit, 200 MS/s flash quantizer for the coarse stage of an
ultrasound receive ADC, built from sg13_lv devices of IHP SG13G2. It has no
resistor ladder. Each of its fifteen comparators embeds its threshold in the
input stage of a clocked latch, where seven signal units and seven reference
units a side share one tail, and the fifteen cells differ only in the metal
that wires their reference units. Every figure below is from the schematic
with estimated wiring, because no block is drawn yet, and names the bench and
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
     - 25 ohm at most
   * - VCMI
     - input
     - 0.7 V, within 3 mV of the driver's output common mode
     - 7 ohm at most
   * - REFP
     - input
     - 0.35 V
     - 50 ohm
   * - REFN
     - input
     - 0 V, the reference ground
     - 17 ohm at most
   * - VCM
     - input
     - 0.9 V
     - 50 ohm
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

The source impedances of VCMI, REFN and REFP are in inverse proportion to the
gates they serve in hold (210, 84 and 28). The tail current of every
comparator turns on with a kick of about 6 fC a gate, which returns through
these sources, and equal impedance per gate makes every net droop alike.

3. Timing
---------

Every event is derived from CLK by the clock buffer. The sampling instant is
the fall of PH1E after the rising CLK edge. The times below are from the
rising CLK edge, taken with each phase loaded by the gate charge that it
drives in the converter plus 50 fF of wiring (clock_buffer bench, schematic).

.. list-table::
   :header-rows: 1

   * - event
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 85 C
   * - PH1E falls, top plates open
     - 0.21 ns
     - 0.33 ns
     - 0.16 ns
   * - PH1 falls
     - 0.28 ns
     - 0.42 ns
     - 0.20 ns
   * - PH2 rises, hold
     - 0.39 ns
     - 0.59 ns
     - 0.29 ns
   * - CLKC rises, comparators evaluate
     - 0.74 ns
     - 1.15 ns
     - 0.53 ns
   * - PH2 falls
     - 2.68 ns
     - 2.77 ns
     - 2.63 ns
   * - CLKC falls, comparators reset
     - 2.69 ns
     - 2.79 ns
     - 2.64 ns
   * - PH1 and PH1E rise, track
     - 2.79 ns, 2.81 ns
     - 2.94 ns, 2.98 ns
     - 2.71 ns, 2.73 ns

CLKC stays high for 1.96 ns (tt), 1.64 ns (ss) and 2.11 ns (ff), against a
decision time of at most 1.6 ns. The held nets are not yet settled to 0.5 mV
when CLKC rises (signoff/pending, held_net_settling).

4. Performance
--------------

The table gives the figures at the nominal point of each corner unless it
names samples. README.md gives the same rows with their limits.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - bench
   * - transition errors, nominal
     - -3.3 to +3.6 mV
     - tt
     - thresholds
   * - transition errors, nominal
     - -4.8 to +5.3 mV
     - ss
     - thresholds
   * - transition errors, nominal
     - -4.0 to +4.0 mV
     - ff
     - thresholds
   * - transition errors, mean plus 3 sigma of 24 samples, worst transition
     - -21.8 mV (transition 5)
     - tt
     - thresholds
   * - comparator offset sigma, comparator 15
     - 5.37 mV over 24 samples
     - tt
     - offset
   * - decision time at 5 mV beyond threshold, worst cell
     - 1.22 ns (0 C), 1.36 ns (85 C)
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
   * - ENOB, -0.5 dBFS near Nyquist, worst of 24 samples
     - 3.77 bit (model)
     - tt
     - model
   * - ENOB, -0.5 dBFS near Nyquist, nominal
     - 3.63 bit (ss), 3.88 bit (ff) (model)
     - ss, ff
     - model
   * - largest gap between model and transistor levels
     - 0.17 LSB (tt), 0.28 LSB (ss), 0.12 LSB (ff)
     - tt, ss, ff
     - model
   * - transition shift for an input common mode 3 mV off VCMI
     - 3.2 mV (tt), 4.5 mV (ss), 1.7 mV (ff)
     - tt, ss, ff
     - model
   * - input-referred noise, an estimate from .noise
     - 0.34 mV rms
     - tt
     - noise
   * - energy per comparison
     - 1186 fJ
     - tt
     - energy

The nominal transition errors follow an S-shaped pattern of a few mV,
largest near transitions 4 and 12. With mismatch the offset dominates, and
the worst transition reaches -21.8 mV as mean plus 3 sigma of 24 samples, so
every transition is within 0.5 LSB at tt. The sample rows, figures with
samples and the offset come from the last sign-off run, the nominal figures
from `signoff sim` at each corner.

The two plots below were drawn by doc/plots.py from the thresholds and
ramp128 runs at tt.

.. image:: thresholds_tt.png

.. image:: ramp_tt.png

5. Power
--------

Power is measured on the three supply pins during a 128-sample ramp at tt
(ramp128 bench) and compared below with the plan's budget. The encoder runs in
d_cosim and draws no current in ngspice.

.. list-table::
   :header-rows: 1

   * - part
     - measured
     - budget
   * - clock buffer with every track-and-hold switch gate and bootstrap (VDDCK)
     - 1.89 mW
     - 1.6 mW
   * - comparator array (VDDA)
     - 3.30 mW
     - 1.0 mW
   * - SR latches (VDDL)
     - 0.02 mW
     - 0.1 mW
   * - total
     - 5.21 mW
     - 3.0 mW, with 0.3 mW of margin

The comparator array takes 1186 fJ per comparison, most of it in the full
swing of the first-stage drains, which carry the release devices' gates, and
in the latch tail's current against the release devices.

6. Track-and-hold
-----------------

The track_hold bench drives the block with ideal phases through 50 ohm, loads
it with the comparator array and its latches, and gives the sources their
datasheet impedances. At ss, 1.08 V, 0 C with VINP at 0.9 V and VINN at 0.5 V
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

The RP bottom plate settles slowest, because its hold switch passes 0.35 V
with an nMOS that has only VDD-0.35 V of gate drive at ss. With the input
alternating between full-scale levels every cycle (run D), the held signal
keeps 1.0 % of the previous sample at tt and 3.7 % at ss. The model applies
this coefficient. The bootstrapped gates hold 0.97 V (tt) and 0.84 to 0.86 V
(ss) of gate drive while on. Every terminal-to-terminal voltage stays within
VDD except the P node of each bootstrap, which overshoots VDD by up to 25 mV
for about 20 ps at turn-on.

7. Open items
-------------

The rows not yet met, and the parts not yet built, are listed in
signoff/pending with their figures and reasons. The main ones are the
comparator offset (5.37 mV against 4 mV), the power (5.21 mW against 3 mW) and the model's agreement (0.28 LSB at ss
against 0.15 LSB). The layout, the planted circuit and layout faults and the runs at
the crossings of the ranges are not done yet.
