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
XC1  CLKC SP SN RP RP RP RP RP RP RP RN RN RN RN RN RN RN T1P T1N VDD VSS comparator
XC2  CLKC SP SN RP RP RP RP RP RP CM RN RN RN RN RN RN CM T2P T2N VDD VSS comparator
XC3  CLKC SP SN RP RP RP RP RP CM CM RN RN RN RN RN CM CM T3P T3N VDD VSS comparator
XC4  CLKC SP SN RP RP RP RP CM CM CM RN RN RN RN CM CM CM T4P T4N VDD VSS comparator
XC5  CLKC SP SN RP RP RP CM CM CM CM RN RN RN CM CM CM CM T5P T5N VDD VSS comparator
XC6  CLKC SP SN RP RP CM CM CM CM CM RN RN CM CM CM CM CM T6P T6N VDD VSS comparator
XC7  CLKC SP SN RP CM CM CM CM CM CM RN CM CM CM CM CM CM T7P T7N VDD VSS comparator
XC8  CLKC SP SN CM CM CM CM CM CM CM CM CM CM CM CM CM CM T8P T8N VDD VSS comparator
XC9  CLKC SP SN RN CM CM CM CM CM CM RP CM CM CM CM CM CM T9P T9N VDD VSS comparator
XC10 CLKC SP SN RN RN CM CM CM CM CM RP RP CM CM CM CM CM T10P T10N VDD VSS comparator
XC11 CLKC SP SN RN RN RN CM CM CM CM RP RP RP CM CM CM CM T11P T11N VDD VSS comparator
XC12 CLKC SP SN RN RN RN RN CM CM CM RP RP RP RP CM CM CM T12P T12N VDD VSS comparator
XC13 CLKC SP SN RN RN RN RN RN CM CM RP RP RP RP RP CM CM T13P T13N VDD VSS comparator
XC14 CLKC SP SN RN RN RN RN RN RN CM RP RP RP RP RP RP CM T14P T14N VDD VSS comparator
XC15 CLKC SP SN RN RN RN RN RN RN RN RP RP RP RP RP RP RP T15P T15N VDD VSS comparator

* The array is drawn (layout/comparator.py), so its wire loads come from the
* extracted layout and no estimate is kept here.
.ends comparator_array
