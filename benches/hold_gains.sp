* flash4 hold_gains: track-and-hold gains and memory with the array as load
* ============================================================================
* hold_gains.sp               held signal and reference gains, memory
* ============================================================================
* The levels follow the gain deck of the model bench, so that these figures
* are the model's own track-and-hold parameters. Six cycles at -0.3, -0.3,
* +0.3, +0.3, -0.3 and -0.3 V, read in the last four, so that each level is
* held once after either level. About 25 s of CPU at tt, 30 s at ss and ff.

.include cells/comparator_array.spice
.include cells/front_end.spice
.include $ROOT/benches/conditions.spice
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supply and bench clock
* ----------------------------------------------------------------------------
VDD   vdd   0     {vdd}
VCK   clks  0     pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period})
RCK   clks  clk   {r_clk}

* ----------------------------------------------------------------------------
* Analog inputs, impedances of the conditions file
* ----------------------------------------------------------------------------
* The input moves 3.1 ns after its cycle's clock edge, in track.
VINP  vinps 0     pwl(0 {vcmi-0.15} 9.1n {vcmi-0.15} 9.2n {vcmi+0.15} 19.1n {vcmi+0.15} 19.2n {vcmi-0.15})
VINN  vinns 0     pwl(0 {vcmi+0.15} 9.1n {vcmi+0.15} 9.2n {vcmi-0.15} 19.1n {vcmi-0.15} 19.2n {vcmi+0.15})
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
* Clock buffer, track-and-hold, array and latches
* ----------------------------------------------------------------------------
XFE   vinp vinn vcmi refp refn vcm clk sp sn rp rn cm clkc clkd
+     t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+     t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+     vdd vdd 0 front_end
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

.control
option reltol=1e-3
save v(clkc) v(sp) v(sn) v(rp) v(rn) v(cm)
tran 10p 31n 0 50p
let half = vdd/2

* ============================================================================
* Held nets 20 ps before CLKC rises, cycles 3 to 6
* ============================================================================
meas tran edge3 when v(clkc)=$&half rise=3
meas tran edge4 when v(clkc)=$&half rise=4
meas tran edge5 when v(clkc)=$&half rise=5
meas tran edge6 when v(clkc)=$&half rise=6
let before3 = edge3 - 20p
let before4 = edge4 - 20p
let before5 = edge5 - 20p
let before6 = edge6 - 20p
let held_signal    = v(sp) - v(sn)
let held_reference = v(rp) - v(rn)
meas tran s3 find held_signal    at=$&before3
meas tran s4 find held_signal    at=$&before4
meas tran s5 find held_signal    at=$&before5
meas tran s6 find held_signal    at=$&before6
meas tran r3 find held_reference at=$&before3
meas tran r4 find held_reference at=$&before4
meas tran r5 find held_reference at=$&before5
meas tran r6 find held_reference at=$&before6

* ============================================================================
* Same nets 0.3 ns into evaluation, after the tails' kick
* ============================================================================
let after3 = edge3 + 0.3n
let after4 = edge4 + 0.3n
let after5 = edge5 + 0.3n
let after6 = edge6 + 0.3n
meas tran k3 find held_signal    at=$&after3
meas tran k4 find held_signal    at=$&after4
meas tran k5 find held_signal    at=$&after5
meas tran k6 find held_signal    at=$&after6
meas tran q3 find held_reference at=$&after3
meas tran q4 find held_reference at=$&after4
meas tran q5 find held_reference at=$&after5
meas tran q6 find held_reference at=$&after6

* ============================================================================
* Gains, their ratio and the previous-sample coefficient
* ============================================================================
let rising         = s3 - s5
let steady         = s4 - s6
let signal_gain    = (rising + steady)/1.2
let reference_gain = (r3 + r4 + r5 + r6)/4/0.35
let gain_ratio_pct = (signal_gain/reference_gain - 1)*100
let memory_pct     = (steady - rising)/(steady + rising)*100

let kicked_signal_gain    = (k3 - k5 + k4 - k6)/1.2
let kicked_reference_gain = (q3 + q4 + q5 + q6)/4/0.35
let kicked_ratio_pct      = (kicked_signal_gain/kicked_reference_gain - 1)*100

* Transition 15 lies where the held signal equals the held reference, so it
* sits at 350 mV times the reference gain over the signal gain at the
* converter input, and the inner transitions move in proportion.
let edge_error_mv = (kicked_reference_gain/kicked_signal_gain - 1)*350

print signal_gain reference_gain gain_ratio_pct memory_pct
print kicked_signal_gain kicked_reference_gain kicked_ratio_pct edge_error_mv
.endc
.end
