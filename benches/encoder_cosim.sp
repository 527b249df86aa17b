encoder_cosim: encoder RTL in d_cosim between analog thermometer patterns and D
* ============================================================================
* encoder_cosim.sp            encoder through d_cosim and Icarus
* ============================================================================
* Build the Icarus image first, from the repository root:
*   iverilog -g2012 -s encoder_cosim -o build/encoder/encoder_cosim.vvp rtl/encoder_cosim.sv rtl/encoder.sv
* then run: python3 sizing/kit.py benches/encoder_cosim.sp --corner tt --out build/encoder/cosim_tt
* The image path below is relative to the run folder, which must sit two levels
* below build/ (kit.py's default build/runs/encoder_cosim_tt serves too).
* 14 cycles (70 ns), 0.7 s of CPU time at tt, ss and ff alike.
*
* A missing image leaves D at 0 with only a note from Icarus, which the
* nonzero codes of the pattern turn into mismatches.
*
* Words change 2.5 ns after each rising CLK edge, as the SR latches do, and
* each code is read at mid-cycle two edges later.
*
* cycle  therm[14:0]       code
*   0    000000000000000    0
*   1    000000000000001    1
*   2    000000011111111    8
*   3    111111111111111   15
*   4    000000001111111    7
*   5    000000000011011    5   bubble at comparator 3
*   6    000000000000010    1   comparator 1 filled from below
*   7    100000000000000    0   comparator 15 alone
*   8    111111111111110   15   comparator 1 filled
*   9    000001110111111   10   bubble at comparator 7
*  10    011111111111111   14
*  11    000000000001111    4

.include $ROOT/benches/conditions.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
VVDD  VDD  0    {vdd}
VCLK  SCLK 0    PULSE(0 {vdd} {period} {clock_edge} {clock_edge} {clock_high} {period})
RCLK  SCLK CLK  {r_clk}
VRST  SRST 0    PWL(0 0 3.5n 0 3.55n {vdd})
RRST  SRST RST_N 50

* ----------------------------------------------------------------------------
* Thermometer patterns, VT(k) is comparator k
* ----------------------------------------------------------------------------
VT15 ST15 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 37.5n 0 37.55n {vdd} 47.5n {vdd} 47.55n 0)
VT14 ST14 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
VT13 ST13 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
VT12 ST12 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
VT11 ST11 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
VT10 ST10 0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 57.5n {vdd} 57.55n 0)
VT9  ST9  0 PWL(0 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 57.5n {vdd} 57.55n 0)
VT8  ST8  0 PWL(0 0 12.5n 0 12.55n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd} 57.5n {vdd} 57.55n 0)
VT7  ST7  0 PWL(0 0 12.5n 0 12.55n {vdd} 27.5n {vdd} 27.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0)
VT6  ST6  0 PWL(0 0 12.5n 0 12.55n {vdd} 27.5n {vdd} 27.55n 0 42.5n 0 42.55n {vdd} 57.5n {vdd} 57.55n 0)
VT5  ST5  0 PWL(0 0 12.5n 0 12.55n {vdd} 32.5n {vdd} 32.55n 0 42.5n 0 42.55n {vdd} 57.5n {vdd} 57.55n 0)
VT4  ST4  0 PWL(0 0 12.5n 0 12.55n {vdd} 32.5n {vdd} 32.55n 0 42.5n 0 42.55n {vdd} 62.5n {vdd} 62.55n 0)
VT3  ST3  0 PWL(0 0 12.5n 0 12.55n {vdd} 27.5n {vdd} 27.55n 0 42.5n 0 42.55n {vdd} 62.5n {vdd} 62.55n 0)
VT2  ST2  0 PWL(0 0 12.5n 0 12.55n {vdd} 37.5n {vdd} 37.55n 0 42.5n 0 42.55n {vdd} 62.5n {vdd} 62.55n 0)
VT1  ST1  0 PWL(0 0 7.5n 0 7.55n {vdd} 32.5n {vdd} 32.55n 0 47.5n 0 47.55n {vdd} 62.5n {vdd} 62.55n 0)

RT15  ST15 TH15 50
RT14  ST14 TH14 50
RT13  ST13 TH13 50
RT12  ST12 TH12 50
RT11  ST11 TH11 50
RT10  ST10 TH10 50
RT9   ST9  TH9  50
RT8   ST8  TH8  50
RT7   ST7  TH7  50
RT6   ST6  TH6  50
RT5   ST5  TH5  50
RT4   ST4  TH4  50
RT3   ST3  TH3  50
RT2   ST2  TH2  50
RT1   ST1  TH1  50

* ----------------------------------------------------------------------------
* Bridge input loads
* ----------------------------------------------------------------------------
XWCLK CLK   0 cparasitic c=5f
XWRST RST_N 0 cparasitic c=5f
XWT15 TH15  0 cparasitic c=5f
XWT14 TH14  0 cparasitic c=5f
XWT13 TH13  0 cparasitic c=5f
XWT12 TH12  0 cparasitic c=5f
XWT11 TH11  0 cparasitic c=5f
XWT10 TH10  0 cparasitic c=5f
XWT9  TH9   0 cparasitic c=5f
XWT8  TH8   0 cparasitic c=5f
XWT7  TH7   0 cparasitic c=5f
XWT6  TH6   0 cparasitic c=5f
XWT5  TH5   0 cparasitic c=5f
XWT4  TH4   0 cparasitic c=5f
XWT3  TH3   0 cparasitic c=5f
XWT2  TH2   0 cparasitic c=5f
XWT1  TH1   0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Encoder in Icarus
* ----------------------------------------------------------------------------
* d_cosim takes the first node of a list as the vector's most significant
* bit. Bridge and cosim delays are set explicitly because XSPICE defaults
* to 1 ns.
AIN [CLK RST_N TH15 TH14 TH13 TH12 TH11 TH10 TH9 TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1]
+   [dclk drst_n dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1]
+   to_digital
AENC [dclk drst_n dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1]
+   [dd3 dd2 dd1 dd0] encoder_rtl
AOUT [dd3 dd2 dd1 dd0] [D3 D2 D1 D0] to_analog

.model to_digital  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["../../encoder/encoder_cosim.vvp"] delay=10p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* D load of the converter's bench
XWD3  D3 0 cparasitic c=5f
XWD2  D2 0 cparasitic c=5f
XWD1  D1 0 cparasitic c=5f
XWD0  D0 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Run and check
* ----------------------------------------------------------------------------
* A bit counts as valid only beyond 20 % of the supply from either rail, so
* an unknown output (out_undef) is a mismatch.
.control
save v(VDD) v(D0) v(D1) v(D2) v(D3)
tran 10p 70n
compose expected values 0 0 1 8 15 7 5 1 0 15 10 14 4
compose times    values 2.5n 12.5n 17.5n 22.5n 27.5n 32.5n 37.5n 42.5n 47.5n 52.5n 57.5n 62.5n 67.5n
let supply = v(VDD)[0]
let checks = 0
let mismatches = 0
let index = 0
while index < length(expected)
  let at = times[index]
  let want = expected[index]
  let code = 0
  let weight = 1
  let valid = 1
  foreach node D0 D1 D2 D3
    let level = -1
    meas tran level find v($node) at=$&at
    if level > 0.8 * supply
      let code = code + weight
    else
      if level > 0.2 * supply
        let valid = 0
      end
    end
    let weight = 2 * weight
  end
  let checks = checks + 1
  if valid = 0 or code <> want
    let mismatches = mismatches + 1
    echo encoder_cosim: mismatch at $&at s: code $&code valid $&valid, model $&want
  end
  let index = index + 1
end
echo encoder_cosim: checks = $&checks mismatches = $&mismatches
.endc
.end
