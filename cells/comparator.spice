* ============================================================================
* comparator.spice            double-tail latch with embedded threshold
* ============================================================================
* GL1..GL7 and GR1..GR7 are wired to RP, RN or CM by metal. OUTP falls when
* 7*(SP-SN) + sum(GL) - sum(GR) > 0, else OUTN falls.

.subckt comparator CLK SP SN GL1 GL2 GL3 GL4 GL5 GL6 GL7 GR1 GR2 GR3 GR4 GR5 GR6 GR7
+ OUTP OUTN VDD VSS

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XIN   CLK SP SN GL1 GL2 GL3 GL4 GL5 GL6 GL7 GR1 GR2 GR3 GR4 GR5 GR6 GR7 DL DR VSS
+     comparator_input

* drain precharge
XPDL  DL   CLK  VDD  VDD  sg13_lv_pmos w=3u   l=0.13u       $ DL within 1 % of VDD 1.7 ns after CLK falls at ss
XPDR  DR   CLK  VDD  VDD  sg13_lv_pmos w=3u   l=0.13u

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* clock inverter
XNCK  CLKB CLK  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u       $ fanout 8 into the latch tail
XPCK  CLKB CLK  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* latch tail
XPT   LT   CLKB VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=8  $ LT stays near VDD, 12u left 11 ps of the decision row

* release devices
* The first stage gains about 1.1 at its best and less by the time these
* devices let go, so a shift of their Vt appears 1.4 times at the input
* (ss). W/L = 20 lets XL and XR go only as DL and DR pass about 0.5 V; both
* 5 and 40 raised that factor.
XNDL  XL   DL   VSS  VSS  sg13_lv_nmos w=12u  l=0.6u  ng=4
XNDR  XR   DR   VSS  VSS  sg13_lv_nmos w=12u  l=0.6u  ng=4

* cross-coupled inverters
* The pMOS pair races the release devices and carries the larger area.
XNL   XL   XR   VSS  VSS  sg13_lv_nmos w=1u   l=0.3u        $ acts after release, 0.003 mV/mV at the input
XNR   XR   XL   VSS  VSS  sg13_lv_nmos w=1u   l=0.3u
XPL   XL   XR   LT   VDD  sg13_lv_pmos w=6u   l=0.4u  ng=2  $ 2.4 um^2 for 2 mV, 0.9 mV/mV at the input
XPR   XR   XL   LT   VDD  sg13_lv_pmos w=6u   l=0.4u  ng=2

* output inverters
XNOP  OUTP XL   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u       $ trips lower on the slowly rising XL, 0.1 ns sooner than 0.5u at ss
XPOP  OUTP XL   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XNON  OUTN XR   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u
XPON  OUTN XR   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* The cell is drawn (layout/comparator.py), so its wire loads come from the
* extracted layout and no estimate is kept here.
.ends comparator

* ----------------------------------------------------------------------------
* input stage: tail and the 28 units
* ----------------------------------------------------------------------------
.subckt comparator_input CLK SP SN GL1 GL2 GL3 GL4 GL5 GL6 GL7 GR1 GR2 GR3 GR4 GR5 GR6 GR7
+ DL DR VSS

* tail switch and drain clamp
* The tail current flows through a series pair gated by DL and DR, so the
* discharge stops once either drain nears Vt and the drains no longer swing
* to VSS. The pair is repeated in the opposite order so that DL and DR see
* the same stack; a single stack gave 8 to 13 mV of systematic offset.
XKL1  TAIL DL   KA   VSS  sg13_lv_nmos w=16u  l=0.13u ng=8  $ adds 0.13 and 0.22 ns at ss 0 and 85 C
XKR1  KA   DR   KB   VSS  sg13_lv_nmos w=16u  l=0.13u ng=8
XKR2  TAIL DR   KC   VSS  sg13_lv_nmos w=16u  l=0.13u ng=8
XKL2  KC   DL   KB   VSS  sg13_lv_nmos w=16u  l=0.13u ng=8
XMT   KB   CLK  VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

* tail reset
* The tail is pulled up to the precharged drains in reset, so that every unit
* is off with no channel charge before hold begins. A floating tail kept
* recharging through the units in hold and pulled the held nets until CLK
* rose. The wells sit on DL and DR because this subcircuit has no VDD pin.
* The tail then falls about 0.45 V before the units conduct, which costs
* about 70 ps of decision time at ss.
XPTL  TAIL CLK  DL   DL   sg13_lv_pmos w=1u   l=0.13u       $ TAIL within 7 mV (ss) and 11 mV (ff) of VDD as hold begins
XPTR  TAIL CLK  DR   DR   sg13_lv_pmos w=1u   l=0.13u

* signal units, left
* 2 um^2 each for 2.8 mV of Vt sigma a unit; long and narrow for low Cgd
XSL1  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL2  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL3  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL4  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL5  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL6  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSL7  DL   SP   TAIL VSS  sg13_lv_nmos w=1u   l=2u

* reference units, left
XRL1  DL   GL1  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL2  DL   GL2  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL3  DL   GL3  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL4  DL   GL4  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL5  DL   GL5  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL6  DL   GL6  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRL7  DL   GL7  TAIL VSS  sg13_lv_nmos w=1u   l=2u

* signal units, right
XSR1  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR2  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR3  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR4  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR5  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR6  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u
XSR7  DR   SN   TAIL VSS  sg13_lv_nmos w=1u   l=2u

* reference units, right
XRR1  DR   GR1  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR2  DR   GR2  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR3  DR   GR3  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR4  DR   GR4  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR5  DR   GR5  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR6  DR   GR6  TAIL VSS  sg13_lv_nmos w=1u   l=2u
XRR7  DR   GR7  TAIL VSS  sg13_lv_nmos w=1u   l=2u

.ends comparator_input
