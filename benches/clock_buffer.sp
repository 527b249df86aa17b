* flash4 clock_buffer: phase timing, skew, edges and power from the bench clock
* ============================================================================
* clock_buffer.sp             phase timing, edges and supply power
* ============================================================================
* Three clock cycles with the comparator array on CLKC, timed from the third
* rising CLK edge. About 60 s of CPU at each corner.

.include cells/comparator_array.spice
.include cells/front_end.spice
.include $ROOT/benches/conditions.spice
.csparam vdd={vdd} first_edge={first_edge} period={period}

* ----------------------------------------------------------------------------
* Supplies, clock_buffer alone on VDD
* ----------------------------------------------------------------------------
VDD   vdd   0     {vdd}
VDDA  vdda  0     {vdd}

* ----------------------------------------------------------------------------
* Bench clock and block
* ----------------------------------------------------------------------------
VCK   clks  0     pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period})
RCK   clks  clk   {r_clk}
XCB   clk ph1e ph1e_b ph1 ph1_b ph2 ph2_b clkc clkd vdd 0 clock_buffer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* track-and-hold switch gates
* Gate charge over VDD at tt, from the widths in track_hold.spice and the
* measured 0.93 to 1.36 fF/um of nMOS and 0.86 to 1.10 fF/um of pMOS at
* their source levels.
*   PH1E    nMOS reset 480u
*   PH1E_B  pMOS reset 1920u
*   PH1     reference track 60u, bootstrap 51u
*   PH1_B   track pMOS 160u, reference 15u, bootstrap 32u
*   PH2     reference hold 96u, bootstrap 28u
*   PH2_B   hold pMOS 192u, reference 24u, bootstrap 20u
XLE   ph1e    0   cparasitic c=450f
XLEB  ph1e_b  0   cparasitic c=2.11p
XL1   ph1     0   cparasitic c=120f
XL1B  ph1_b   0   cparasitic c=220f
XL2   ph2     0   cparasitic c=145f
XL2B  ph2_b   0   cparasitic c=240f

* phase wiring across the track-and-hold, about 300 um each
XWE   ph1e    0   cparasitic c=50f
XWEB  ph1e_b  0   cparasitic c=50f
XW1   ph1     0   cparasitic c=50f
XW1B  ph1_b   0   cparasitic c=50f
XW2   ph2     0   cparasitic c=50f
XW2B  ph2_b   0   cparasitic c=50f

* encoder input register
XLD   clkd    0   cparasitic c=20f

* comparator array, signal nets held at VCM
VCM   cms   0     {vcm}
RSP   cms   sp    50
RSN   cms   sn    50
RRP   cms   rp    50
RRN   cms   rn    50
RCM   cms   cm    50
XCA   sp sn rp rn cm clkc
+     t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+     t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n
+     vdda 0 array_bus

.control
option method=gear reltol=1e-4
save v(clk) v(ph1e) v(ph1e_b) v(ph1) v(ph1_b) v(ph2) v(ph2_b) v(clkc) v(clkd) i(vdd)
let stop = first_edge + 3*period + 0.5n
tran 2p $&stop
let half  = vdd/2
let p10   = 0.1*vdd
let p20   = 0.2*vdd
let p80   = 0.8*vdd
let p90   = 0.9*vdd

* event times from the rising CLK edge, ns
meas tran ph1e_fall trig v(clk) val=$&half rise=3 targ v(ph1e) val=$&half fall=3
meas tran ph1_fall  trig v(clk) val=$&half rise=3 targ v(ph1)  val=$&half fall=3
meas tran ph2_rise  trig v(clk) val=$&half rise=3 targ v(ph2)  val=$&half rise=3
meas tran clkc_rise trig v(clk) val=$&half rise=3 targ v(clkc) val=$&half rise=3
meas tran clk_fall  trig v(clk) val=$&half rise=3 targ v(clk)  val=$&half fall=3
meas tran ph2_fall  trig v(clk) val=$&half rise=3 targ v(ph2)  val=$&half fall=3
meas tran clkc_fall trig v(clk) val=$&half rise=3 targ v(clkc) val=$&half fall=3
meas tran ph1_rise  trig v(clk) val=$&half rise=3 targ v(ph1)  val=$&half rise=3
meas tran ph1e_rise trig v(clk) val=$&half rise=3 targ v(ph1e) val=$&half rise=3
meas tran clkd_rise trig v(clk) val=$&half rise=3 targ v(clkd) val=$&half rise=3
let t_ph1e_fall_ns = ph1e_fall*1e9
let t_ph1_fall_ns  = ph1_fall*1e9
let t_ph2_rise_ns  = ph2_rise*1e9
let t_clkc_rise_ns = clkc_rise*1e9
let t_clk_fall_ns  = clk_fall*1e9
let t_ph2_fall_ns  = ph2_fall*1e9
let t_clkc_fall_ns = clkc_fall*1e9
let t_ph1_rise_ns  = ph1_rise*1e9
let t_ph1e_rise_ns = ph1e_rise*1e9
let t_clkd_rise_ns = clkd_rise*1e9
print t_ph1e_fall_ns t_ph1_fall_ns t_ph2_rise_ns t_clkc_rise_ns t_clk_fall_ns
print t_ph2_fall_ns t_clkc_fall_ns t_ph1_rise_ns t_ph1e_rise_ns t_clkd_rise_ns

* order and non-overlap, ps
let gap_ph1e_ph1_ps = (ph1_fall - ph1e_fall)*1e12
let gap_ph1_ph2_ps  = (ph2_rise - ph1_fall)*1e12
let gap_ph2_ph1_ps  = (ph1_rise - ph2_fall)*1e12
let gap_ph2_ph1e_ps = (ph1e_rise - ph2_fall)*1e12
let gap_ph2_clkc_ps = (clkc_rise - ph2_rise)*1e12
let evaluation_ns   = (clkc_fall - clkc_rise)*1e9
print gap_ph1e_ph1_ps gap_ph1_ph2_ps gap_ph2_ph1_ps gap_ph2_ph1e_ps gap_ph2_clkc_ps
print evaluation_ns

* complement skew, _B crossing minus phase crossing at 50 %, ps
meas tran ph1eb_rise trig v(clk) val=$&half rise=3 targ v(ph1e_b) val=$&half rise=3
meas tran ph1eb_fall trig v(clk) val=$&half rise=3 targ v(ph1e_b) val=$&half fall=3
meas tran ph1b_rise  trig v(clk) val=$&half rise=3 targ v(ph1_b)  val=$&half rise=3
meas tran ph1b_fall  trig v(clk) val=$&half rise=3 targ v(ph1_b)  val=$&half fall=3
meas tran ph2b_fall  trig v(clk) val=$&half rise=3 targ v(ph2_b)  val=$&half fall=3
meas tran ph2b_rise  trig v(clk) val=$&half rise=3 targ v(ph2_b)  val=$&half rise=3
let skew_ph1e_open_ps  = (ph1eb_rise - ph1e_fall)*1e12
let skew_ph1e_close_ps = (ph1eb_fall - ph1e_rise)*1e12
let skew_ph1_open_ps   = (ph1b_rise - ph1_fall)*1e12
let skew_ph1_close_ps  = (ph1b_fall - ph1_rise)*1e12
let skew_ph2_close_ps  = (ph2b_fall - ph2_rise)*1e12
let skew_ph2_open_ps   = (ph2b_rise - ph2_fall)*1e12
print skew_ph1e_open_ps skew_ph1e_close_ps skew_ph1_open_ps skew_ph1_close_ps
print skew_ph2_close_ps skew_ph2_open_ps

* edges, 20 to 80 % and 10 to 90 %, ps
foreach node ph1e ph1e_b ph1 ph1_b ph2 ph2_b clkc clkd
  meas tran rise_narrow trig v($node) val=$&p20 rise=3 targ v($node) val=$&p80 rise=3
  meas tran fall_narrow trig v($node) val=$&p80 fall=3 targ v($node) val=$&p20 fall=3
  meas tran rise_wide   trig v($node) val=$&p10 rise=3 targ v($node) val=$&p90 rise=3
  meas tran fall_wide   trig v($node) val=$&p90 fall=3 targ v($node) val=$&p10 fall=3
  let rise_2080_{$node}_ps = rise_narrow*1e12
  let fall_2080_{$node}_ps = fall_narrow*1e12
  let rise_1090_{$node}_ps = rise_wide*1e12
  let fall_1090_{$node}_ps = fall_wide*1e12
  print rise_2080_{$node}_ps fall_2080_{$node}_ps rise_1090_{$node}_ps fall_1090_{$node}_ps
  unlet rise_narrow fall_narrow rise_wide fall_wide
end

* supply power over two cycles, mW
let from = first_edge + period + 25p
let to = from + 2*period
meas tran supply avg i(vdd) from=$&from to=$&to
let power_mw = -supply*vdd*1e3
print power_mw
.endc
.end
