* flash4 track_hold: sampled gains, settling and phase loads
* ============================================================================
* track_hold.sp               track-and-hold with the array, gains and loads
* ============================================================================
* Three cycles with the array and its SR latches, measured in the third.
* Run A clocks the comparators, run B holds CLKC low for the settled hold
* values, run C takes the static crossing case (VINP 0.9 V, VINN 0.5 V) and
* run D alternates full scale every cycle for the previous-sample
* coefficient. The sources sit at the tops of the pin ranges of the conditions
* file. About 150 s of CPU at tt for the deck.

.include cells/comparator_array.spice
.include cells/front_end.spice
.include $ROOT/benches/conditions.spice
.param vdiff=0.375 clkc_on=1 alternate=0
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies, track_hold alone on VDDT
* ----------------------------------------------------------------------------
VDDT  vddt  0     {vdd}
VDDA  vdda  0     {vdd}

* ----------------------------------------------------------------------------
* Analog inputs
* ----------------------------------------------------------------------------
VINP  vinps 0     pulse({vcmi+vdiff/2} {vcmi+(1-2*alternate)*vdiff/2} 2.975n 50p 50p 4.95n 10n)
VINN  vinns 0     pulse({vcmi-vdiff/2} {vcmi-(1-2*alternate)*vdiff/2} 2.975n 50p 50p 4.95n 10n)
VCMI  vcmis 0     {vcmi}
VREFP refps 0     {vref}
VREFN refns 0     0
VVCM  vcms  0     {vcm}
RINP  vinps vinp  {r_in}
RINN  vinns vinn  {r_in}
RCMI  vcmis vcmi  {r_vcmi}
RREFP refps refp  {r_refp}
RREFN refns refn  {r_refn}
RVCM  vcms  vcm   {r_vcm}

* ----------------------------------------------------------------------------
* Phases, 50 ps edges centred on the event times
* ----------------------------------------------------------------------------
VPH1E  ph1es  0   pulse({vdd} 0 75p  50p 50p 2925p 5n)
VPH1EB ph1ebs 0   pulse(0 {vdd} 75p  50p 50p 2925p 5n)
VPH1   ph1s   0   pulse({vdd} 0 175p 50p 50p 2825p 5n)
VPH1B  ph1bs  0   pulse(0 {vdd} 175p 50p 50p 2825p 5n)
VPH2   ph2s   0   pulse(0 {vdd} 275p 50p 50p 2550p 5n)
VPH2B  ph2bs  0   pulse({vdd} 0 275p 50p 50p 2550p 5n)
VCLKC  clkcs  0   pulse(0 {vdd*clkc_on} 875p 50p 50p 1950p 5n)
RPH1E  ph1es  ph1e   50
RPH1EB ph1ebs ph1eb  50
RPH1   ph1s   ph1    50
RPH1B  ph1bs  ph1b   50
RPH2   ph2s   ph2    50
RPH2B  ph2bs  ph2b   50
RCLKC  clkcs  clkc   50

* ----------------------------------------------------------------------------
* Track-and-hold, array and latches
* ----------------------------------------------------------------------------
XTH   vinp vinn vcmi refp refn vcm ph1e ph1eb ph1 ph1b ph2 ph2b
+     sp sn rp rn cm vddt 0 track_hold
XBUS  sp sn rp rn cm clkc
+     t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+     t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+     vdda 0 array_bus
XSR1  t1p  t1n  q1  vdda 0 sr_latch
XSR2  t2p  t2n  q2  vdda 0 sr_latch
XSR3  t3p  t3n  q3  vdda 0 sr_latch
XSR4  t4p  t4n  q4  vdda 0 sr_latch
XSR5  t5p  t5n  q5  vdda 0 sr_latch
XSR6  t6p  t6n  q6  vdda 0 sr_latch
XSR7  t7p  t7n  q7  vdda 0 sr_latch
XSR8  t8p  t8n  q8  vdda 0 sr_latch
XSR9  t9p  t9n  q9  vdda 0 sr_latch
XSR10 t10p t10n q10 vdda 0 sr_latch
XSR11 t11p t11n q11 vdda 0 sr_latch
XSR12 t12p t12n q12 vdda 0 sr_latch
XSR13 t13p t13n q13 vdda 0 sr_latch
XSR14 t14p t14n q14 vdda 0 sr_latch
XSR15 t15p t15n q15 vdda 0 sr_latch

.control
option method=gear reltol=1e-4
save sp sn rp rn cm vinp vinn vcmi refp refn vcm vinps vinns refps refns vddt
+    xth.bsp xth.bsn xth.brp xth.brn
+    xth.gtn xth.ttn xth.btn xth.ptn xth.xtn
+    xth.gtp xth.ttp xth.btp xth.ptp xth.xtp
+    xth.ghd xth.thd xth.bhd xth.phd xth.xhd
+    ph1es ph1ebs ph1s ph1bs ph2s ph2bs
+    vddt#branch vph1e#branch vph1eb#branch vph1#branch vph1b#branch
+    vph2#branch vph2b#branch

* ============================================================================
* Run A, comparators clocked
* ============================================================================
tran 5p 15n

* gains at the decision time, CLKC rise plus 0.3 ns
meas tran a_sp    find v(sp)    at=11.2n
meas tran a_sn    find v(sn)    at=11.2n
meas tran a_rp    find v(rp)    at=11.2n
meas tran a_rn    find v(rn)    at=11.2n
meas tran a_cm    find v(cm)    at=11.2n
meas tran a_inp   find v(vinps) at=11.2n
meas tran a_inn   find v(vinns) at=11.2n
meas tran a_refp  find v(refps) at=11.2n
meas tran a_refn  find v(refns) at=11.2n
let gain_sig  = (a_sp-a_sn)/(a_inp-a_inn)
let gain_ref  = (a_rp-a_rn)/(a_refp-a_refn)
let ratio_pct = (gain_sig/gain_ref-1)*100
let cm_sig    = (a_sp+a_sn)/2
let cm_ref    = (a_rp+a_rn)/2
let cm_cm     = a_cm
let cm_sig_minus_cm_mv = (cm_sig-cm_cm)*1000
let cm_ref_minus_cm_mv = (cm_ref-cm_cm)*1000

* supply and phase loads over the third cycle
meas tran a_idd avg i(vddt) from=10n to=15n
let power_uw = -a_idd*vdd*1e6
let e_ph1e  = -v(ph1es)*i(vph1e)
let e_ph1eb = -v(ph1ebs)*i(vph1eb)
let e_ph1   = -v(ph1s)*i(vph1)
let e_ph1b  = -v(ph1bs)*i(vph1b)
let e_ph2   = -v(ph2s)*i(vph2)
let e_ph2b  = -v(ph2bs)*i(vph2b)
meas tran a_e_ph1e  integ e_ph1e  from=10n to=15n
meas tran a_e_ph1eb integ e_ph1eb from=10n to=15n
meas tran a_e_ph1   integ e_ph1   from=10n to=15n
meas tran a_e_ph1b  integ e_ph1b  from=10n to=15n
meas tran a_e_ph2   integ e_ph2   from=10n to=15n
meas tran a_e_ph2b  integ e_ph2b  from=10n to=15n

* Each phase source charges its load to VDD once a cycle, so its energy is
* C VDD^2 whatever the edge, and the charge it draws is C VDD.
let ceff_ph1e_ff  = a_e_ph1e/vdd^2*1e15
let ceff_ph1eb_ff = a_e_ph1eb/vdd^2*1e15
let ceff_ph1_ff   = a_e_ph1/vdd^2*1e15
let ceff_ph1b_ff  = a_e_ph1b/vdd^2*1e15
let ceff_ph2_ff   = a_e_ph2/vdd^2*1e15
let ceff_ph2b_ff  = a_e_ph2b/vdd^2*1e15
let phase_power_uw = (a_e_ph1e+a_e_ph1eb+a_e_ph1+a_e_ph1b+a_e_ph2+a_e_ph2b)*200e6*1e6

* terminal stress over cycles two and three: the switch gate against its
* terminals, and every pair of a bootstrap device that can exceed VDD
let s_tn0_v   = v(xth.gtn)-v(vinn)
meas tran s_tn0  max s_tn0_v   from=5n to=15n
let s_tn1_v   = v(xth.ttn)-v(xth.ptn)
meas tran s_tn1  max s_tn1_v   from=5n to=15n
let s_tn2_v   = v(xth.gtn)-v(xth.xtn)
meas tran s_tn2  max s_tn2_v   from=5n to=15n
let s_tn3_v   = v(xth.ttn)-v(xth.btn)
meas tran s_tn3  max s_tn3_v   from=5n to=15n
let s_tn4_v   = v(xth.ttn)-v(vddt)
meas tran s_tn4  max s_tn4_v   from=5n to=15n
let s_tn5_v   = v(xth.ptn)-v(xth.btn)
meas tran s_tn5  max s_tn5_v   from=5n to=15n
let s_tn6_v   = v(vinn)-v(xth.btn)
meas tran s_tn6  max s_tn6_v   from=5n to=15n
let s_tn7_v   = v(xth.gtn)-v(xth.bsp)
meas tran s_tn7  max s_tn7_v   from=5n to=15n
compose stress_tn values $&s_tn0 $&s_tn1 $&s_tn2 $&s_tn3 $&s_tn4 $&s_tn5 $&s_tn6 $&s_tn7

let s_tp0_v   = v(xth.gtp)-v(vinp)
meas tran s_tp0  max s_tp0_v   from=5n to=15n
let s_tp1_v   = v(xth.ttp)-v(xth.ptp)
meas tran s_tp1  max s_tp1_v   from=5n to=15n
let s_tp2_v   = v(xth.gtp)-v(xth.xtp)
meas tran s_tp2  max s_tp2_v   from=5n to=15n
let s_tp3_v   = v(xth.ttp)-v(xth.btp)
meas tran s_tp3  max s_tp3_v   from=5n to=15n
let s_tp4_v   = v(xth.ttp)-v(vddt)
meas tran s_tp4  max s_tp4_v   from=5n to=15n
let s_tp5_v   = v(xth.ptp)-v(xth.btp)
meas tran s_tp5  max s_tp5_v   from=5n to=15n
let s_tp6_v   = v(vinp)-v(xth.btp)
meas tran s_tp6  max s_tp6_v   from=5n to=15n
let s_tp7_v   = v(xth.gtp)-v(xth.bsn)
meas tran s_tp7  max s_tp7_v   from=5n to=15n
compose stress_tp values $&s_tp0 $&s_tp1 $&s_tp2 $&s_tp3 $&s_tp4 $&s_tp5 $&s_tp6 $&s_tp7

let s_hd0_v   = v(xth.ghd)-v(vcmi)
meas tran s_hd0  max s_hd0_v   from=5n to=15n
let s_hd1_v   = v(xth.thd)-v(xth.phd)
meas tran s_hd1  max s_hd1_v   from=5n to=15n
let s_hd2_v   = v(xth.ghd)-v(xth.xhd)
meas tran s_hd2  max s_hd2_v   from=5n to=15n
let s_hd3_v   = v(xth.thd)-v(xth.bhd)
meas tran s_hd3  max s_hd3_v   from=5n to=15n
let s_hd4_v   = v(xth.thd)-v(vddt)
meas tran s_hd4  max s_hd4_v   from=5n to=15n
let s_hd5_v   = v(xth.phd)-v(xth.bhd)
meas tran s_hd5  max s_hd5_v   from=5n to=15n
let s_hd6_v   = v(vcmi)-v(xth.bhd)
meas tran s_hd6  max s_hd6_v   from=5n to=15n
let s_hd7_v   = v(xth.ghd)-v(xth.bsp)
meas tran s_hd7  max s_hd7_v   from=5n to=15n
let s_hd8_v   = v(xth.ghd)-v(xth.bsn)
meas tran s_hd8  max s_hd8_v   from=5n to=15n
compose stress_hd values $&s_hd0 $&s_hd1 $&s_hd2 $&s_hd3 $&s_hd4 $&s_hd5 $&s_hd6 $&s_hd7 $&s_hd8

let stress_track_n_v = vecmax(stress_tn)
let stress_track_p_v = vecmax(stress_tp)
let stress_hold_v    = vecmax(stress_hd)

* boost left on the switch gates while they conduct
let boost_track = v(xth.gtn)-v(vinn)
meas tran a_boost_track min boost_track from=13.5n to=15n
let boost_hold = v(xth.ghd)-v(vcmi)
meas tran a_boost_hold  min boost_hold from=10.8n to=12.8n
let boost_track_v = a_boost_track
let boost_hold_v  = a_boost_hold

print gain_sig gain_ref ratio_pct
print cm_sig cm_ref cm_cm cm_sig_minus_cm_mv cm_ref_minus_cm_mv
print power_uw phase_power_uw
print ceff_ph1e_ff ceff_ph1eb_ff ceff_ph1_ff ceff_ph1b_ff ceff_ph2_ff ceff_ph2b_ff
print stress_track_n_v stress_track_p_v stress_hold_v boost_track_v boost_hold_v

* ============================================================================
* Run B, CLKC held low: settled hold values and residues
* ============================================================================
alterparam clkc_on=0
reset
tran 5p 15n

* hold residue at 0.9 ns against the value at 2.8 ns
meas tran b_sp9  find v(sp) at=10.9n
meas tran b_sn9  find v(sn) at=10.9n
meas tran b_rp9  find v(rp) at=10.9n
meas tran b_rn9  find v(rn) at=10.9n
meas tran b_cm9  find v(cm) at=10.9n
meas tran b_sp28 find v(sp) at=12.8n
meas tran b_sn28 find v(sn) at=12.8n
meas tran b_rp28 find v(rp) at=12.8n
meas tran b_rn28 find v(rn) at=12.8n
meas tran b_cm28 find v(cm) at=12.8n
let residue_hold_sig_pct = ((b_sp9-b_sn9)/(b_sp28-b_sn28)-1)*100
let residue_hold_ref_pct = ((b_rp9-b_rn9)/(b_rp28-b_rn28)-1)*100
let residue_hold_cm_sig_mv = ((b_sp9+b_sn9)/2-(b_sp28+b_sn28)/2)*1000
let residue_hold_cm_ref_mv = ((b_rp9+b_rn9)/2-(b_rp28+b_rn28)/2)*1000
let residue_hold_cm_mv     = (b_cm9-b_cm28)*1000

* Track residue at the sampling instant: a top-plate error moves the held
* value in full, a bottom-plate error by the gain.
let d_tsp = v(sp)-v(vcm)
meas tran b_tsp find d_tsp at=10.075n
let d_tsn = v(sn)-v(vcm)
meas tran b_tsn find d_tsn at=10.075n
let d_trp = v(rp)-v(vcm)
meas tran b_trp find d_trp at=10.075n
let d_trn = v(rn)-v(vcm)
meas tran b_trn find d_trn at=10.075n
let d_bsp = v(xth.bsp)-v(vinn)
meas tran b_bsp find d_bsp at=10.075n
let d_bsn = v(xth.bsn)-v(vinp)
meas tran b_bsn find d_bsn at=10.075n
let d_brp = v(xth.brp)-v(refn)
meas tran b_brp find d_brp at=10.075n
let d_brn = v(xth.brn)-v(refp)
meas tran b_brn find d_brn at=10.075n
meas tran b_inp  find v(vinps) at=12.8n
meas tran b_inn  find v(vinns) at=12.8n
meas tran b_refp find v(refps) at=12.8n
meas tran b_refn find v(refns) at=12.8n
let b_gain_sig = (b_sp28-b_sn28)/(b_inp-b_inn)
let b_gain_ref = (b_rp28-b_rn28)/(b_refp-b_refn)
let residue_track_sig_pct = ((b_tsp-b_tsn)-b_gain_sig*(b_bsp-b_bsn))/(b_sp28-b_sn28)*100
let residue_track_ref_pct = ((b_trp-b_trn)-b_gain_ref/2*(b_brp-b_brn))/(b_rp28-b_rn28)*100
let settled_gain_sig = b_gain_sig
let settled_gain_ref = b_gain_ref
let settled_ratio_pct = (b_gain_sig/b_gain_ref-1)*100

print residue_hold_sig_pct residue_hold_ref_pct
print residue_hold_cm_sig_mv residue_hold_cm_ref_mv residue_hold_cm_mv
print residue_track_sig_pct residue_track_ref_pct
print settled_gain_sig settled_gain_ref settled_ratio_pct

* ============================================================================
* Run C, static +0.4 V (VINP 0.9 V, VINN 0.5 V), CLKC held low
* ============================================================================
alterparam clkc_on=0
alterparam vdiff=0.4
reset
tran 5p 15n

* end of track, top plates against VCM and bottom plates against their sources
let e_sp = v(sp)-v(vcm)
let e_sn = v(sn)-v(vcm)
let e_rp = v(rp)-v(vcm)
let e_rn = v(rn)-v(vcm)
let e_cm = v(cm)-v(vcm)
let e_bsp = v(xth.bsp)-v(vinn)
let e_bsn = v(xth.bsn)-v(vinp)
let e_brp = v(xth.brp)-v(refn)
let e_brn = v(xth.brn)-v(refp)
meas tran c_sp  find e_sp  at=10.075n
meas tran c_sn  find e_sn  at=10.075n
meas tran c_rp  find e_rp  at=10.075n
meas tran c_rn  find e_rn  at=10.075n
meas tran c_cm  find e_cm  at=10.075n
meas tran c_bsp find e_bsp at=10.075n
meas tran c_bsn find e_bsn at=10.075n
meas tran c_brp find e_brp at=10.075n
meas tran c_brn find e_brn at=10.075n
let track_top_sp_mv  = c_sp*1000
let track_top_sn_mv  = c_sn*1000
let track_top_rp_mv  = c_rp*1000
let track_top_rn_mv  = c_rn*1000
let track_top_cm_mv  = c_cm*1000
let track_bottom_sp_mv = c_bsp*1000
let track_bottom_sn_mv = c_bsn*1000
let track_bottom_rp_mv = c_brp*1000
let track_bottom_rn_mv = c_brn*1000

* hold, bottom plates against their sources when CLKC would rise and at the end
let h_bsp = v(xth.bsp)-v(vcmi)
let h_bsn = v(xth.bsn)-v(vcmi)
let h_brp = v(xth.brp)-v(refp)
let h_brn = v(xth.brn)-v(refn)
meas tran h_sp9  find h_bsp at=10.9n
meas tran h_sn9  find h_bsn at=10.9n
meas tran h_rp9  find h_brp at=10.9n
meas tran h_rn9  find h_brn at=10.9n
meas tran h_sp28 find h_bsp at=12.8n
meas tran h_sn28 find h_bsn at=12.8n
meas tran h_rp28 find h_brp at=12.8n
meas tran h_rn28 find h_brn at=12.8n
let hold_bottom_sp_mv = h_sp9*1000
let hold_bottom_sn_mv = h_sn9*1000
let hold_bottom_rp_mv = h_rp9*1000
let hold_bottom_rn_mv = h_rn9*1000
let hold_end_bottom_sp_mv = h_sp28*1000
let hold_end_bottom_sn_mv = h_sn28*1000
let hold_end_bottom_rp_mv = h_rp28*1000
let hold_end_bottom_rn_mv = h_rn28*1000
let held = v(sp)-v(sn)
meas tran c_held find held at=12.8n
set static_held = "$&c_held"
print track_top_sp_mv track_top_sn_mv track_top_rp_mv track_top_rn_mv track_top_cm_mv
print track_bottom_sp_mv track_bottom_sn_mv track_bottom_rp_mv track_bottom_rn_mv
print hold_bottom_sp_mv hold_bottom_sn_mv hold_bottom_rp_mv hold_bottom_rn_mv
print hold_end_bottom_sp_mv hold_end_bottom_sn_mv hold_end_bottom_rp_mv hold_end_bottom_rn_mv

* ============================================================================
* Run D, full scale alternating every cycle, CLKC held low
* ============================================================================
* The third cycle holds +0.4 V after -0.4 V. Against the static run, the held
* values give the previous-sample coefficient m of held = g*(v[n] + m*v[n-1]).
alterparam alternate=1
reset
tran 5p 15n
let held = v(sp)-v(sn)
meas tran d_held find held at=12.8n
let e_sp = v(sp)-v(vcm)
let e_bsp = v(xth.bsp)-v(vinn)
meas tran d_sp  find e_sp  at=10.075n
meas tran d_bsp find e_bsp at=10.075n
let alternate_top_sp_mv = d_sp*1000
let alternate_bottom_sp_mv = d_bsp*1000
let memory_pct = ($static_held - d_held)/($static_held + d_held)*100
print alternate_top_sp_mv alternate_bottom_sp_mv memory_pct
.endc
.end
