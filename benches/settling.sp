* flash4 settling: held nets at the CLKC edge and track memory, real clock buffer
* ============================================================================
* settling.sp                 held nets at evaluation, track memory
* ============================================================================
* The front end of the converter with its own clock buffer, measured in the
* third cycle. Run A clocks the comparators and times the CLKC edge. Runs B
* and D hold the array in reset from the third cycle on and stretch that hold
* phase to 10 ns for the final held values, B with a static +0.4 V input and
* D with the input alternating +0.4 V and -0.4 V. Run C repeats B with the
* array in reset throughout. About 5 minutes of CPU at ss.

.include cells/comparator_array.spice
.include cells/front_end.spice
.include $ROOT/benches/conditions.spice
.param vdiff=0.4 alternate=0 hold=2.45n
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies, clock buffer and track-and-hold alone on VDDK, and clock
* ----------------------------------------------------------------------------
VDD   vdd   0     {vdd}
VDDK  vddk  0     {vdd}
VCK   clks  0     pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd}
+                     8.55n 0 11n 0 11.05n {vdd} {11.05e-9+hold} {vdd} {11.1e-9+hold} 0)
RCK   clks  clk   {r_clk}

* ----------------------------------------------------------------------------
* Input and references
* ----------------------------------------------------------------------------
* The input changes 3.1 ns after each rising CLK edge, in the track phase.
VINP  vinps 0     pulse({vcmi+vdiff/2} {vcmi+(1-2*alternate)*vdiff/2} 4.1n 50p 50p 4.95n 10n)
VINN  vinns 0     pulse({vcmi-vdiff/2} {vcmi-(1-2*alternate)*vdiff/2} 4.1n 50p 50p 4.95n 10n)
* Source impedances sit at the tops of the datasheet ranges.
RINP  vinps vinp  {r_in}
RINN  vinns vinn  {r_in}
VCMI  vcmis 0     {vcmi}
VREP  refps 0     {vref}
VREN  refns 0     0
VCM   vcms  0     {vcm}
RCMI  vcmis vcmi  {r_vcmi}
RREP  refps refp  {r_refp}
RREN  refns refn  {r_refn}
RCM   vcms  vcm   {r_vcm}

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
XCK   clk ph1e ph1e_b ph1 ph1_b ph2 ph2_b clkc clkd vddk 0 clock_buffer
XTH   vinp vinn vcmi refp refn vcm ph1e ph1e_b ph1 ph1_b ph2 ph2_b sp sn rp rn cm vddk 0
+     track_hold
XBUS  sp sn rp rn cm clka
+     t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+     t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+     vdd 0 array_bus
XSR1  t1p  t1n  q1  vdd 0 sr_latch
XSR2  t2p  t2n  q2  vdd 0 sr_latch
XSR3  t3p  t3n  q3  vdd 0 sr_latch
XSR4  t4p  t4n  q4  vdd 0 sr_latch
XSR5  t5p  t5n  q5  vdd 0 sr_latch
XSR6  t6p  t6n  q6  vdd 0 sr_latch
XSR7  t7p  t7n  q7  vdd 0 sr_latch
XSR8  t8p  t8n  q8  vdd 0 sr_latch
XSR9  t9p  t9n  q9  vdd 0 sr_latch
XSR10 t10p t10n q10 vdd 0 sr_latch
XSR11 t11p t11n q11 vdd 0 sr_latch
XSR12 t12p t12n q12 vdd 0 sr_latch
XSR13 t13p t13n q13 vdd 0 sr_latch
XSR14 t14p t14n q14 vdd 0 sr_latch
XSR15 t15p t15n q15 vdd 0 sr_latch
XWQ1  q1   0 cparasitic c=5f
XWQ2  q2   0 cparasitic c=5f
XWQ3  q3   0 cparasitic c=5f
XWQ4  q4   0 cparasitic c=5f
XWQ5  q5   0 cparasitic c=5f
XWQ6  q6   0 cparasitic c=5f
XWQ7  q7   0 cparasitic c=5f
XWQ8  q8   0 cparasitic c=5f
XWQ9  q9   0 cparasitic c=5f
XWQ10 q10  0 cparasitic c=5f
XWQ11 q11  0 cparasitic c=5f
XWQ12 q12  0 cparasitic c=5f
XWQ13 q13  0 cparasitic c=5f
XWQ14 q14  0 cparasitic c=5f
XWQ15 q15  0 cparasitic c=5f
XWCD  clkd 0 cparasitic c=5f

* Runs B and D cut the array's clock from CLKC and tie it low at 10 ns, after
* two clocked cycles, so that the third hold carries no tail kick.
RCA   clkc  clka  1e-3
RCL   clka  0     1e12
XWCC  clkc  0     cparasitic c=20f

.control
option method=gear reltol=1e-4
save clk clkc ph1e ph1 ph2 sp sn rp rn cm vcm vinp vinn xth.bsp xth.bsn vddk vddk#branch
save xbus.xarr.xc8.xin.tail xbus.xarr.xc15.xin.tail
let half = vdd/2

* ============================================================================
* Run A, comparators clocked
* ============================================================================
tran 5p 16.1n
meas tran a_clk   when v(clk)=$&half  rise=3
meas tran a_ph1e  when v(ph1e)=$&half fall=3
meas tran a_ph1   when v(ph1)=$&half  fall=3
meas tran a_ph2   when v(ph2)=$&half  rise=3
meas tran a_clkc  when v(clkc)=$&half rise=3
meas tran a_clkcf when v(clkc)=$&half fall=3
meas tran a_ph1er when v(ph1e)=$&half rise=2
let clkc_after_clk_ns = (a_clkc-a_clk)*1e9
let clkc_after_ph2_ns = (a_clkc-a_ph2)*1e9
let ph2_after_ph1_ps  = (a_ph2-a_ph1)*1e12
let evaluation_ns     = (a_clkcf-a_clkc)*1e9
let track_ns          = (a_ph1e-a_ph1er)*1e9
print clkc_after_clk_ns clkc_after_ph2_ns ph2_after_ph1_ps evaluation_ns track_ns

* clock buffer and track-and-hold supply over the third cycle
let clock_power = -v(vddk)*i(vddk)
meas tran a_clock_power avg clock_power from=11.025n to=16.025n
let clock_power_mw = a_clock_power*1e3
print clock_power_mw
set t_edge = "$&a_clkc"
let t_sample = a_ph1e - 100e-12
set t_sample = "$&t_sample"
set t_clk  = "$&a_clk"
meas tran a_sp find v(sp) at=$t_edge
meas tran a_sn find v(sn) at=$t_edge
meas tran a_rp find v(rp) at=$t_edge
meas tran a_rn find v(rn) at=$t_edge
meas tran a_cm find v(cm) at=$t_edge
set a_sp = "$&a_sp"
set a_sn = "$&a_sn"
set a_rp = "$&a_rp"
set a_rn = "$&a_rn"
set a_cm = "$&a_cm"

* tails of cells 8 and 15 across the hold phase before the edge
set t_ph2 = "$&a_ph2"
meas tran a_tail8_ph2   find v(xbus.xarr.xc8.xin.tail)  at=$t_ph2
meas tran a_tail8_edge  find v(xbus.xarr.xc8.xin.tail)  at=$t_edge
meas tran a_tail15_ph2  find v(xbus.xarr.xc15.xin.tail) at=$t_ph2
meas tran a_tail15_edge find v(xbus.xarr.xc15.xin.tail) at=$t_edge
let tail8_rise_mv  = (a_tail8_edge - a_tail8_ph2)*1000
let tail15_rise_mv = (a_tail15_edge - a_tail15_ph2)*1000
print a_tail8_edge a_tail15_edge tail8_rise_mv tail15_rise_mv

* ============================================================================
* Run B, static input, array held in reset, long hold
* ============================================================================
alterparam hold=10e-9
reset
stop when time = 10n
tran 5p 21n
alter rca = 1e12
alter rcl = 1e-3
resume
let t_final = $t_clk + 9.9e-9
let t_late  = $t_clk + 8e-9
set t_final = "$&t_final"
set t_late  = "$&t_late"
foreach net sp sn rp rn cm
  meas tran b_edge  find v($net) at=$t_edge
  meas tran b_final find v($net) at=$t_final
  meas tran b_late  find v($net) at=$t_late
  let settle_{$net}_mv = (b_edge - b_final)*1000
  let drift_{$net}_mv  = (b_late - b_final)*1000
  let final_{$net}     = b_final
  let edge_{$net}      = b_edge
end
print settle_sp_mv settle_sn_mv settle_rp_mv settle_rn_mv settle_cm_mv
let onset_sp_mv = ($a_sp - edge_sp)*1000
let onset_sn_mv = ($a_sn - edge_sn)*1000
let onset_rp_mv = ($a_rp - edge_rp)*1000
let onset_rn_mv = ($a_rn - edge_rn)*1000
let onset_cm_mv = ($a_cm - edge_cm)*1000
print onset_sp_mv onset_sn_mv onset_rp_mv onset_rn_mv onset_cm_mv
print drift_sp_mv drift_sn_mv drift_rp_mv drift_rn_mv drift_cm_mv
let static_final = final_sp - final_sn
let static_edge  = edge_sp - edge_sn
let gain_sig = static_final/0.4
let gain_ref = (final_rp - final_rn)/0.35
print gain_sig gain_ref
set static_final = "$&static_final"
set static_edge  = "$&static_edge"

* ============================================================================
* Run D, alternating full scale, array held in reset, long hold
* ============================================================================
* The third cycle holds +0.4 V after -0.4 V. Against run B the held values
* give m of held = g (v[n] + m v[n-1]).
alterparam alternate=1
reset
delete all
stop when time = 10n
tran 5p 21n
alter rca = 1e12
alter rcl = 1e-3
resume
foreach net sp sn rp rn cm
  meas tran d_edge  find v($net) at=$t_edge
  meas tran d_final find v($net) at=$t_final
  let settle_alt_{$net}_mv = (d_edge - d_final)*1000
  let final_{$net} = d_final
  let edge_{$net}  = d_edge
end
* end-of-track residues 100 ps before PH1E falls, top plate against VCM and
* bottom plate against its input pin
let top_sp = v(sp)-v(vcm)
let bottom_sp = v(xth.bsp)-v(vinn)
meas tran d_top    find top_sp    at=$t_sample
meas tran d_bottom find bottom_sp at=$t_sample
let track_top_sp_mv    = d_top*1000
let track_bottom_sp_mv = d_bottom*1000
print track_top_sp_mv track_bottom_sp_mv
let alt_final = final_sp - final_sn
let alt_edge  = edge_sp - edge_sn
let memory_pct      = ($static_final - alt_final)/($static_final + alt_final)*100
let memory_edge_pct = ($static_edge - alt_edge)/($static_edge + alt_edge)*100
print settle_alt_sp_mv settle_alt_sn_mv settle_alt_rp_mv settle_alt_rn_mv settle_alt_cm_mv
print memory_pct memory_edge_pct

* ============================================================================
* Run C, static input, array held in reset from the start, long hold
* ============================================================================
* With no evaluation before, the floating tails of the array sit still and
* what remains at the edge is the settling of the hold paths alone.
alterparam alternate=0
reset
delete all
alter rca = 1e12
alter rcl = 1e-3
tran 5p 21n
foreach net sp sn rp rn cm
  meas tran c_edge  find v($net) at=$t_edge
  meas tran c_final find v($net) at=$t_final
  let paths_{$net}_mv = (c_edge - c_final)*1000
end
print paths_sp_mv paths_sn_mv paths_rp_mv paths_rn_mv paths_cm_mv
.endc
.end
