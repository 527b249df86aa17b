flash4 design review
====================

The plan was reviewed before design work against the specification, by
working concrete cases through it, and the plan was then fixed. A second
reading of the plan added cases 9 to 13. Later changes of the architecture
(cases 14 and 15) were reviewed the same way, and a review of the first cut
as built, bench by bench with its whole CI run once, added cases 16 to 22. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. Runs are named by their bench and corner.

1. Review table
---------------

The table lists every case that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The threshold budget used the true 3 sigma of the middle cell, while
       the rows take mean plus 3 sigma of 24 samples, worst of 15. The outer
       cells, whose units sit 0.12 V from the common mode, are 1.11 times
       worse.
     - serious
     - sigma_in at most 3.3 mV at the outer cells and 9 mV of systematic
       error. The offset bench measures comparator 15.
     - offset_sigma and threshold_01 to threshold_15
   * - 2
     - Bisection of 15 windows on one shared input needs 136 cycles a point,
       about 160 minutes of CI on 2 cores.
     - serious
     - One transient a sample in ngspice's shared library: two warm-up
       cycles, the sixteen mid-codes, then probes placed from the
       comparators' regeneration times and bounded by decisions alone
       (cases 12 and 22). 77 to 89 cycles at the nominal points. CI does
       not fit 120 minutes on 2 cores (signoff/pending).
     - tests/test_frontend.py; the thresholds bench prints its cycles; CI
       time in the README
   * - 3
     - Transmission gates barely conduct at mid-rail at ss, 1.08 V, 0 C
       (1.4 to 6.8 kohm at 0.5 to 0.6 V).
     - serious
     - Bootstrapped nMOS in the signal track and hold switches. The
       reference moves to 0 V and 0.35 V.
     - track_hold bench runs C and D (static 0.5 V and 0.9 V inputs);
       thresholds rows at ss
   * - 4
     - Plain switches sized for the settling target need 4 to 8 pF of gate
       and break the 3 mW row.
     - serious
     - Bootstrapped switches, the driver's impedance set to 25 ohm, a clock
       budget of 1.6 mW that counts every switch gate.
     - power row; ramp128 prints power by block
   * - 5
     - A 20 mV error of the input common mode put 14 to 21 mV of error on
       threshold 15.
     - serious
     - The reference swaps half of each reference net, so it adds no
       common-mode step. VCMI is a driven hold level within 3 mV of the
       driver's common mode.
     - case 11
   * - 6
     - A steady input beyond threshold gives the decision bench no edge to
       time.
     - moderate
     - Each cell's threshold is found first, then the input alternates 5 mV
       either side for 8 cycles.
     - decision_time row
   * - 7
     - Kickback from the cells that decide early moves the shared nets by
       about 3.8 mV at the gates.
     - moderate
     - Long narrow units, a 2 mV budget, the front end as the reference of
       the model.
     - thresholds rows; model_agreement row
   * - 8
     - Below about 2 mV a comparator does not resolve before reset at ss,
       so a bisection to 0.25 mV misreads.
     - moderate
     - The search bounds each threshold to a 1 mV window, no finer, and a
       probe left undecided is never repeated (case 12).
     - tests/test_frontend.py (unresolved comparator fails within the cap)
   * - 9
     - Settling with one time constant shared by signal and reference
       leaves a residue of the previous sample in the signal but not in the
       reference, so a full-scale step moves threshold 15 by about 18 mV.
     - serious
     - The shared-tau option is not used. The previous-sample coefficient is
       measured with full-scale samples alternating every cycle and applied
       in the ENOB model. It is 1.0 % at tt and 3.7 % at ss, above the 0.2 %
       the plan aimed at, and listed in signoff/pending.
     - track_hold bench run D (memory_pct); model bench gain deck, whose
       coefficient the ENOB model applies
   * - 10
     - Unequal hold source impedances (50 ohm feeding 210 gates from VCMI,
       84 from REFN, 28 from REFP) make the tail kick droop the signal gates
       by 3 times more than the reference gates and move the outer
       thresholds by about 25 mV.
     - serious
     - Source impedances in inverse proportion to the gates served (VCMI
       7 ohm, REFN 17 ohm, REFP 50 ohm), hold switches and an always-on
       switch on the fixed reference halves sized to the same droop per
       gate. The datasheet and every bench use these impedances.
     - thresholds bench at tt (errors within 2.9 mV at the nominal point);
       kick droop measured in the track_hold bench (cm_sig_minus_cm_mv,
       cm_ref_minus_cm_mv)
   * - 11
     - An input common mode 3 mV off VCMI shifts the signal gates but not
       the reference gates and moves thresholds 1 and 15 by about 4 mV,
       which the rows never contain.
     - serious
     - Still open and listed: the rows do not contain it yet, and the model
       bench no longer repeats the search with a shifted common mode, to
       keep CI within its time. The shift measured that way on the first cut
       was 3.2 mV (tt), 4.5 mV (ss) and 1.7 mV (ff).
     - listed in signoff/pending
   * - 12
     - The interpolated imbalance omits latch offset and late kickback, so
       decisions at 3 mV only confirm the estimate to within 3 mV and a row
       can pass with its real threshold outside the limit.
     - serious
     - Decisions alone bound every threshold to a 1 mV window, and the edge
       farther from ideal is reported. The analog readings only place the
       probes.
     - tests/test_frontend.py (hidden latch offset, farther edge in both
       orders, cap on probes, contradicting decisions)
   * - 13
     - The decision bench drives each gate through 50 ohm, while in the
       converter every gate floats on its hold capacitor and drops by tens
       of mV at tail turn-on.
     - serious
     - The decision bench feeds every cell from its own precharged,
       floating cap_cmim of 75 fF a gate through reset switches of the
       track-and-hold's size.
     - decision_time row (1.22 ns at 0 C and 1.36 ns at 85 C, ss); a run
       whose losing output crosses VDD/2 is void
   * - 14
     - With the bootstrapped switches' pull-down cascode gated by VDD, X
       rests at VDD-Vt during track and more than VDD lies across the
       cascode for inputs above 0.75 V.
     - moderate
     - A pMOS holds X at VDD while the switch is on. The pull-down is
       narrow so that X falls no faster than the gate.
     - track_hold bench (stress_track_n_v, stress_track_p_v,
       stress_hold_v)
   * - 15
     - A StrongArm latch at 1.08 V, ss, has Vtn+|Vtp| close to VDD, so both
       outputs fall to about 0.4 V and separate slowly, and the first stage
       gains less than one before the latch engages, so latch mismatch
       appears in full at the input.
     - serious
     - Double-tail latch: the 28-unit input stage integrates on its own
       precharged drains, and a separate latch with its own tail regenerates.
     - decision_time row (met); offset_sigma row (4.9 mV, from 8.6 mV)
   * - 16
     - The units run at gm/ID near 4 behind a switch tail and half of each
       side's current flows in reference and CM units, so the first stage
       gains about 1.1 before the latch and the latch's mismatch appears
       almost in full at the input. The sizes that hold the offset cost
       1186 fJ a comparison.
     - serious
     - The gain analysis is in doc/failures.rst (item 15): the 4 mV row
       needs a gain of about 1.9 at ss with today's latch. A mirrored series
       pair gated by DL and DR now clamps the drains (item 17), which brings
       the offset at ss from 5.18 to 4.71 mV and the energy to 1029 fJ.
       Ten attempts, most of them ahead of the latch (item 16), did not
       reach 4 mV. Still open and listed.
     - offset_sigma at every corner; power; decision_time
   * - 17
     - The offset and decision benches started each step from the
       operating point, where the floating tail sits near the highest gate,
       a state the converter never has.
     - serious
     - Every one-cycle step runs two warm-up cycles at the same input and
       measures the third (item 14 of doc/failures.rst).
     - offset, decision and noise benches
   * - 18
     - CLKC rose 0.25 ns (tt), 0.39 ns (ss) and 0.17 ns (ff) after PH2,
       before RP had settled through its nMOS hold switch and REFP's 50 ohm.
     - serious
     - CLKC waits five inverter stages behind PH2, and the PH1E driver is
       sized for its real load. The comparator tails are pulled up to their
       precharged drains in reset, so they no longer recharge from the held
       nets, and the RP hold switch is bootstrapped and the track switches
       turn off faster (items 30 and 31 of doc/failures.rst). With the CLKC
       driver sized for the array's straps (item 39), every held net is
       within 0.32 mV of its final value at the CLKC edge at ss and 0.13 mV
       at ff.
     - benches/settling.sp, run B at ss and ff (run by hand); datasheet
       section 3
   * - 19
     - The kick droop of the five nets is alike only with VCMI, REFN and
       REFP at 7, 17 and 50 ohm, so the thresholds rest on pin impedances
       tuned to the circuit, and 300 um of 1 um Metal2 along the array is as
       large as the designed path.
     - serious
     - Every net's kick returns through a switch scaled to its units, about
       450 ohm times the gates at tt, the CM plates through an always-on
       switch of the same kind, and the array's five nets through Metal3
       straps whose extracted resistance times gates is equal (front-end
       subcircuit). The pins range from zero to 84 ohm times their gates
       (VCMI 0.4, REFN 1, REFP 3 ohm), and the benches run at the tops
       (item 32). The ends are run at the ss and ff nominal points; one
       end at ss stopped on contradicting decisions of comparator 1, which
       is listed.
     - make pin-ends (doc/pin_ends.txt); thresholds rows
   * - 20
     - The search's probes followed samples within 50 mV of them, so the
       rows saw the track-and-hold memory of a slow input, while a
       full-scale input near Nyquist sees it with the opposite sign (about
       16 mV on threshold 15 at ss).
     - serious
     - Every probe now follows its mirror sample, as the samples of a
       full-scale sine near Nyquist do, and only decisions bound the
       thresholds. At the ss nominal point the outer thresholds move out to
       about 21 mV (item 19 of doc/failures.rst). The reset and track
       switches were then widened 1.6 times, which brings the memory to
       0.51 % at ss and the outer thresholds at the ss nominal point to
       about 5.5 mV (item 36).
       The model takes its memory coefficient from the track-and-hold run of
       the model bench, with the array as load and each level held after
       its opposite, and its comparators from their own decisions on
       floating held nets (items 52 and 57).
     - thresholds rows; tests/test_frontend.py (memory moves the thresholds
       outward); model bench (enob at ss with 24 samples, model_agreement at
       tt, ss and ff)
   * - 21
     - The power row left out the current of VCM and VCMI, which return the
       kick charge every cycle, and the clock-buffer bench loaded PH1E_B
       with 0.6 pF against the 1.32 pF that it drives.
     - moderate
     - ramp128 counts each DC pin (VCM, VCMI, REFP, REFN) and CLK as the
       current its buffer sources, drawn from VDD, and prints each. The
       clock-buffer bench loads every phase with its counted gate charge
       and 50 fF of wiring.
     - power row (power_pin_*_mw); clock_buffer bench
   * - 22
     - Every mismatch row ran at tt alone, and a threshold search of 112 to
       148 cycles a sample made the new rows at ss and ff cost 58 minutes
       on 8 cores.
     - serious
     - The locked limits run the offset at every corner, the thresholds at
       ss and ff and ENOB at ss. The search is one transient a sample in
       ngspice's shared library, with its next probe from the decisions so
       far and two warm-up cycles paid once, and it prints its cycle count
       (77 to 89 at the nominal points).
     - the lock; CI time in the README
   * - 23
     - array_bus lumps the straps' capacitance to VSS, dropping the SP-RN and
       SN-RP coupling; no quantizer row runs the drawn array.
     - serious
     - None yet; the datasheet and pending list say so.
     - no project run yet (pending: layout_in_rows, threshold_*)
