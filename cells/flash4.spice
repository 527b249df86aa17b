* ============================================================================
* flash4.spice                4-bit flash quantizer, top level
* ============================================================================
* The encoder runs in Icarus through d_cosim. ngspice lowercases the image
* path, so the image encoder_cosim.vvp is looked up in the run folder; the
* benches copy it there from build/encoder.

.subckt flash4 VINP VINN VCMI REFP REFN VCM CLK RST_N D0 D1 D2 D3 VDDCK VDDA VDDL VSS

* ----------------------------------------------------------------------------
* Clock, track-and-hold and comparators on their buses
* ----------------------------------------------------------------------------
XFE   VINP VINN VCMI REFP REFN VCM CLK SP SN RP RN CM CLKC CLKD
+     T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N
+     T9P T9N T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+     VDDCK VDDA VSS front_end

* ----------------------------------------------------------------------------
* Output latches
* ----------------------------------------------------------------------------
XSR1   T1P T1N TH1 VDDL VSS sr_latch
XSR2   T2P T2N TH2 VDDL VSS sr_latch
XSR3   T3P T3N TH3 VDDL VSS sr_latch
XSR4   T4P T4N TH4 VDDL VSS sr_latch
XSR5   T5P T5N TH5 VDDL VSS sr_latch
XSR6   T6P T6N TH6 VDDL VSS sr_latch
XSR7   T7P T7N TH7 VDDL VSS sr_latch
XSR8   T8P T8N TH8 VDDL VSS sr_latch
XSR9   T9P T9N TH9 VDDL VSS sr_latch
XSR10  T10P T10N TH10 VDDL VSS sr_latch
XSR11  T11P T11N TH11 VDDL VSS sr_latch
XSR12  T12P T12N TH12 VDDL VSS sr_latch
XSR13  T13P T13N TH13 VDDL VSS sr_latch
XSR14  T14P T14N TH14 VDDL VSS sr_latch
XSR15  T15P T15N TH15 VDDL VSS sr_latch

* estimated wiring to the encoder
XWT1   TH1 VSS cparasitic c=5f
XWT2   TH2 VSS cparasitic c=5f
XWT3   TH3 VSS cparasitic c=5f
XWT4   TH4 VSS cparasitic c=5f
XWT5   TH5 VSS cparasitic c=5f
XWT6   TH6 VSS cparasitic c=5f
XWT7   TH7 VSS cparasitic c=5f
XWT8   TH8 VSS cparasitic c=5f
XWT9   TH9 VSS cparasitic c=5f
XWT10  TH10 VSS cparasitic c=5f
XWT11  TH11 VSS cparasitic c=5f
XWT12  TH12 VSS cparasitic c=5f
XWT13  TH13 VSS cparasitic c=5f
XWT14  TH14 VSS cparasitic c=5f
XWT15  TH15 VSS cparasitic c=5f
XWCD  CLKD VSS cparasitic c=5f

* ----------------------------------------------------------------------------
* Encoder
* ----------------------------------------------------------------------------
* The first node of a d_cosim list is the vector's most significant bit.
* Bridge and cosim delays are set, since XSPICE defaults to 1 ns.
AIN   [CLKD RST_N TH15 TH14 TH13 TH12 TH11 TH10 TH9 TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1]
+     [dclk drst_n dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1]
+     to_digital
AENC  [dclk drst_n dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1]
+     [dd3 dd2 dd1 dd0] encoder_rtl
AOUT  [dd3 dd2 dd1 dd0] [D3 D2 D1 D0] to_analog

.model to_digital  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["encoder_cosim.vvp"] delay=10p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends flash4
