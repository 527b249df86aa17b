* ============================================================================
* front_end.spice             clock, track-and-hold and array on their buses
* ============================================================================
* The held nets and CLKC are ports as well, so that benches can probe them.

.subckt front_end VINP VINN VCMI REFP REFN VCM CLK SP SN RP RN CM CLKC CLKD
+     T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N T9P T9N
+     T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+     VDDCK VDDA VSS
XCK   CLK PH1E PH1E_B PH1 PH1_B PH2 PH2_B CLKC CLKD VDDCK VSS clock_buffer
XTH   VINP VINN VCMI REFP REFN VCM PH1E PH1E_B PH1 PH1_B PH2 PH2_B SP SN RP RN CM VDDCK VSS
+     track_hold
XBUS  SP SN RP RN CM CLKC
+     T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N T9P T9N
+     T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+     VDDA VSS array_bus
.ends front_end

* ----------------------------------------------------------------------------
* Array on its buses
* ----------------------------------------------------------------------------
* Strap capacitance and resistance come from the extraction of the drawn
* array (Metal3 straps, 675 um). Each bus is one pi section: the strap's
* capacitance split between its ends, with half of the end-to-end resistance
* of its parallel straps, where the mean gate sits. Coupling between straps
* is lumped to VSS.
.subckt array_bus SP SN RP RN CM CLKC
+     T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N T9P T9N
+     T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+     VDD VSS
XCSP1 SP   VSS  cparasitic c=290f
XRSP  SP   SPA  Rparasitic r=16.2                 $ 4 straps of 0.46 um, 105 gates
XCSP2 SPA  VSS  cparasitic c=290f
XCSN1 SN   VSS  cparasitic c=290f
XRSN  SN   SNA  Rparasitic r=16.2
XCSN2 SNA  VSS  cparasitic c=290f
XCRP1 RP   VSS  cparasitic c=185f
XRRP  RP   RPA  Rparasitic r=30.9                 $ 4 straps of 0.24 um, 56 gates
XCRP2 RPA  VSS  cparasitic c=184f
XCRN1 RN   VSS  cparasitic c=187f
XRRN  RN   RNA  Rparasitic r=30.9
XCRN2 RNA  VSS  cparasitic c=187f
XCCM1 CM   VSS  cparasitic c=241f
XRCM  CM   CMA  Rparasitic r=17.7                 $ 4 straps of 0.42 um, 98 gates
XCCM2 CMA  VSS  cparasitic c=240f
XCCK1 CLKC VSS  cparasitic c=254f
XRCK  CLKC CLKA Rparasitic r=41.3                 $ 3 straps of 0.24 um, 15 cells
XCCK2 CLKA VSS  cparasitic c=253f
XARR  SPA SNA RPA RNA CMA CLKA
+     T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N T9P T9N
+     T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+     VDD VSS comparator_array
.ends array_bus
