* ============================================================================
* comparator_array.spice      fifteen metal-programmed threshold comparators
* ============================================================================
* Cell k has M = |k-8| reference units a side on RP or RN, the rest on CM,
* for a threshold of (k-8)/7 of RP-RN.

.subckt comparator_array SP SN RP RN CM CLKC
+ T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N
+ T9P T9N T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N
+ VDD VSS

* cells
XC1  CLKC SPA SNA RPA RPA RPA RPA RPA RPA RPA RNA RNA RNA RNA RNA RNA RNA T1P T1N VDD VSS comparator
XC2  CLKC SPA SNA RPA RPA RPA RPA RPA RPA CMA RNA RNA RNA RNA RNA RNA CMA T2P T2N VDD VSS comparator
XC3  CLKC SPA SNA RPA RPA RPA RPA RPA CMA CMA RNA RNA RNA RNA RNA CMA CMA T3P T3N VDD VSS comparator
XC4  CLKC SPA SNA RPA RPA RPA RPA CMA CMA CMA RNA RNA RNA RNA CMA CMA CMA T4P T4N VDD VSS comparator
XC5  CLKC SPA SNA RPA RPA RPA CMA CMA CMA CMA RNA RNA RNA CMA CMA CMA CMA T5P T5N VDD VSS comparator
XC6  CLKC SPA SNA RPA RPA CMA CMA CMA CMA CMA RNA RNA CMA CMA CMA CMA CMA T6P T6N VDD VSS comparator
XC7  CLKC SPA SNA RPA CMA CMA CMA CMA CMA CMA RNA CMA CMA CMA CMA CMA CMA T7P T7N VDD VSS comparator
XC8  CLKC SPA SNA CMA CMA CMA CMA CMA CMA CMA CMA CMA CMA CMA CMA CMA CMA T8P T8N VDD VSS comparator
XC9  CLKC SPA SNA RNA CMA CMA CMA CMA CMA CMA RPA CMA CMA CMA CMA CMA CMA T9P T9N VDD VSS comparator
XC10 CLKC SPA SNA RNA RNA CMA CMA CMA CMA CMA RPA RPA CMA CMA CMA CMA CMA T10P T10N VDD VSS comparator
XC11 CLKC SPA SNA RNA RNA RNA CMA CMA CMA CMA RPA RPA RPA CMA CMA CMA CMA T11P T11N VDD VSS comparator
XC12 CLKC SPA SNA RNA RNA RNA RNA CMA CMA CMA RPA RPA RPA RPA CMA CMA CMA T12P T12N VDD VSS comparator
XC13 CLKC SPA SNA RNA RNA RNA RNA RNA CMA CMA RPA RPA RPA RPA RPA CMA CMA T13P T13N VDD VSS comparator
XC14 CLKC SPA SNA RNA RNA RNA RNA RNA RNA CMA RPA RPA RPA RPA RPA RPA CMA T14P T14N VDD VSS comparator
XC15 CLKC SPA SNA RNA RNA RNA RNA RNA RNA RNA RPA RPA RPA RPA RPA RPA RPA T15P T15N VDD VSS comparator

* bus resistance
* The five buses are TopMetal1, fed at the middle of the array, and the
* resistance of one 150 um half stands for each (18 mohm/sq typical). Their
* widths give about 71 ohm times the gates served on every net, so the
* kick current drops alike on all five.
XBSP  SP   SPA  Rparasitic r=0.68                 $ 4 um, 105 gates
XBSN  SN   SNA  Rparasitic r=0.68
XBRP  RP   RPA  Rparasitic r=1.29                 $ 2.1 um, 56 gates
XBRN  RN   RNA  Rparasitic r=1.29
XBCM  CM   CMA  Rparasitic r=0.73                 $ 3.7 um, 98 gates

* estimated wiring
* 0.7 fF a gate on every input net keeps the wire load ratiometric
XWSP  SPA  VSS  cparasitic c=74f
XWSN  SNA  VSS  cparasitic c=74f
XWRP  RPA  VSS  cparasitic c=39f
XWRN  RNA  VSS  cparasitic c=39f
XWCM  CMA  VSS  cparasitic c=69f
XWCK  CLKC VSS  cparasitic c=60f
.ends comparator_array
