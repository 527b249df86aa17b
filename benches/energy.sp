* flash4 energy: comparator array energy per comparison at 200 MS/s
* ============================================================================
* energy.sp                   array supply energy per comparison
* ============================================================================
* Ten cycles of the array alone, the input moving between mid-codes; the
* average over the last eight. About 70 s of CPU at tt.

.include cells/comparator_array.spice
.include cells/front_end.spice
.include $ROOT/benches/conditions.spice
.csparam vdd={vdd} period={period} first_edge={first_edge}

* supplies: the array alone on VDDA
VDDA  vdda  0     {vdd}
VDDL  vddl  0     {vdd}
VCK   clks  0     pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period})
RCK   clks  clkc  {r_clk}

* held inputs through 50 ohm, with the hold capacitance of each net
VIN   vin   0     pwl(0 0.025 9.5n 0.025 9.6n -0.175 14.5n -0.175 14.6n 0.125
+                     19.5n 0.125 19.6n -0.325 24.5n -0.325 24.6n 0.225
+                     29.5n 0.225 29.6n -0.075 34.5n -0.075 34.6n 0.375
+                     39.5n 0.375 39.6n -0.275 44.5n -0.275 44.6n 0.325)
BSP   sps   0     v = {vcm} + v(vin)/2
BSN   sns   0     v = {vcm} - v(vin)/2
VRP   rps   0     {vcm+vref/2}
VRN   rns   0     {vcm-vref/2}
VCM   cms   0     {vcm}
RSP   sps   sp    50
RSN   sns   sn    50
RRP   rps   rp    50
RRN   rns   rn    50
RCM   cms   cm    50
XCSP  sp    0     cap_cmim w=88.7u l=88.7u
XCSN  sn    0     cap_cmim w=88.7u l=88.7u
XCRP  rp    0     cap_cmim w=64.8u l=64.8u
XCRN  rn    0     cap_cmim w=64.8u l=64.8u
XCCM  cm    0     cap_cmim w=85.7u l=85.7u

* array and its latches
XARR  sp sn rp rn cm clkc
+     t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+     t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+     vdda 0 array_bus
XSR1  t1p  t1n  q1  vddl 0 sr_latch
XSR2  t2p  t2n  q2  vddl 0 sr_latch
XSR3  t3p  t3n  q3  vddl 0 sr_latch
XSR4  t4p  t4n  q4  vddl 0 sr_latch
XSR5  t5p  t5n  q5  vddl 0 sr_latch
XSR6  t6p  t6n  q6  vddl 0 sr_latch
XSR7  t7p  t7n  q7  vddl 0 sr_latch
XSR8  t8p  t8n  q8  vddl 0 sr_latch
XSR9  t9p  t9n  q9  vddl 0 sr_latch
XSR10 t10p t10n q10 vddl 0 sr_latch
XSR11 t11p t11n q11 vddl 0 sr_latch
XSR12 t12p t12n q12 vddl 0 sr_latch
XSR13 t13p t13n q13 vddl 0 sr_latch
XSR14 t14p t14n q14 vddl 0 sr_latch
XSR15 t15p t15n q15 vddl 0 sr_latch

.control
option method=gear reltol=1e-4
save i(vdda)
let from = first_edge + 2*period
let to = first_edge + 10*period
tran 10p $&to
meas tran current avg i(vdda) from=$&from to=$&to
let fj_per_comparison = -current*vdd*period/15*1e15
print fj_per_comparison
.endc
.end
