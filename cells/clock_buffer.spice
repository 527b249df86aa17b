* ============================================================================
* clock_buffer.spice          non-overlapping sample and hold phases
* ============================================================================
* Each phase pair comes from a NOR and a NAND with complementary inputs, so
* both outputs of a pair pass the same number of stages. The final nMOS width
* of every output is an instance parameter, about 47 um per pF of load for
* 20-80 % edges near 90 ps at ss. The final pMOS is twice as wide and the
* predriver a third, so a new load is met by overriding that width alone.

.subckt clock_buffer CLK PH1E PH1E_B PH1 PH1_B PH2 PH2_B CLKC CLKD VDD VSS
+ wph1e=24u wph1eb=100u wph1=18u wph1b=18u wph2=18u wph2b=18u wclkc=28u

* predriver and aligner widths
* Each predriver pair carries cross-coupled aligner inverters. At an eighth
* of the pair width they keep the skew of every pair within 20 ps.
.param me   = {wph1e/3}
.param meb  = {wph1eb/3}
.param m1   = {wph1/3}
.param m1b  = {wph1b/3}
.param m2   = {wph2/3}
.param m2b  = {wph2b/3}
.param mc   = {wclkc/3}
.param ae   = {(me + meb)/8}
.param a1   = {(m1 + m1b)/8}
.param a2   = {(m2 + m2b)/8}

* finger counts, 2 um a finger
.param fe   = {max(1, floor(wph1e/2e-6 + 0.5))}
.param feb  = {max(1, floor(wph1eb/2e-6 + 0.5))}
.param f1   = {max(1, floor(wph1/2e-6 + 0.5))}
.param f1b  = {max(1, floor(wph1b/2e-6 + 0.5))}
.param f2   = {max(1, floor(wph2/2e-6 + 0.5))}
.param f2b  = {max(1, floor(wph2b/2e-6 + 0.5))}
.param fc   = {max(1, floor(wclkc/2e-6 + 0.5))}
.param fme  = {max(1, floor(me/2e-6 + 0.5))}
.param fmeb = {max(1, floor(meb/2e-6 + 0.5))}
.param fm1  = {max(1, floor(m1/2e-6 + 0.5))}
.param fm1b = {max(1, floor(m1b/2e-6 + 0.5))}
.param fm2  = {max(1, floor(m2/2e-6 + 0.5))}
.param fm2b = {max(1, floor(m2b/2e-6 + 0.5))}
.param fmc  = {max(1, floor(mc/2e-6 + 0.5))}
.param fae  = {max(1, floor(ae/2e-6 + 0.5))}
.param fa1  = {max(1, floor(a1/2e-6 + 0.5))}
.param fa2  = {max(1, floor(a2/2e-6 + 0.5))}

* ----------------------------------------------------------------------------
* Clock split
* ----------------------------------------------------------------------------
* The always-on transmission gate matches the delay of the inverter beside
* it. CLK sees about 0.13 pF, most of it through the transmission gate.
XNCB  CB    CLK   VSS   VSS  sg13_lv_nmos w=6u    l=0.13u ng=3
XPCB  CB    CLK   VDD   VDD  sg13_lv_pmos w=12u   l=0.13u ng=6
XNCT  CT    VDD   CLK   VSS  sg13_lv_nmos w=4u    l=0.13u ng=2
XPCT  CT    VSS   CLK   VDD  sg13_lv_pmos w=8u    l=0.13u ng=4

* ----------------------------------------------------------------------------
* Track phase
* ----------------------------------------------------------------------------
* track gate, A1 high and A1B low while CLK and PH2 are low
* PH2 is sensed at its predrivers, M2B for PH2 and M2 for PH2_B, so the gap
* after PH2 falls is two stages and not three. The gap then relies on
* similar final-stage delays in PH1 and PH2, so their widths must stay in
* proportion to their loads. The sampling edge takes the wider nMOS on CT.
XNA1C A1    CT    VSS   VSS  sg13_lv_nmos w=8u    l=0.13u ng=4
XNA1F A1    M2B   VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=2
XPA1C SA1   CT    VDD   VDD  sg13_lv_pmos w=24u   l=0.13u ng=12
XPA1F A1    M2B   SA1   VDD  sg13_lv_pmos w=24u   l=0.13u ng=12
XNB1C A1B   CB    SB1   VSS  sg13_lv_nmos w=12u   l=0.13u ng=6
XNB1F SB1   M2    VSS   VSS  sg13_lv_nmos w=12u   l=0.13u ng=6
XPB1C A1B   CB    VDD   VDD  sg13_lv_pmos w=12u   l=0.13u ng=6
XPB1F A1B   M2    VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

* PH1E pair
XNME  ME     A1    VSS   VSS  sg13_lv_nmos w={me}       l=0.13u ng={fme}
XPME  ME     A1    VDD   VDD  sg13_lv_pmos w={2*me}     l=0.13u ng={2*fme}
XNMEB MEB    A1B   VSS   VSS  sg13_lv_nmos w={meb}      l=0.13u ng={fmeb}
XPMEB MEB    A1B   VDD   VDD  sg13_lv_pmos w={2*meb}    l=0.13u ng={2*fmeb}
XNAE  MEB    ME    VSS   VSS  sg13_lv_nmos w={ae}       l=0.13u ng={fae}
XPAE  MEB    ME    VDD   VDD  sg13_lv_pmos w={2*ae}     l=0.13u ng={2*fae}
XNAEB ME     MEB   VSS   VSS  sg13_lv_nmos w={ae}       l=0.13u ng={fae}
XPAEB ME     MEB   VDD   VDD  sg13_lv_pmos w={2*ae}     l=0.13u ng={2*fae}
XNE   PH1E   ME    VSS   VSS  sg13_lv_nmos w={wph1e}    l=0.13u ng={fe}
XPE   PH1E   ME    VDD   VDD  sg13_lv_pmos w={2*wph1e}  l=0.13u ng={2*fe}
XNEB  PH1E_B MEB   VSS   VSS  sg13_lv_nmos w={wph1eb}   l=0.13u ng={feb}
XPEB  PH1E_B MEB   VDD   VDD  sg13_lv_pmos w={2*wph1eb} l=0.13u ng={2*feb}

* PH1 predriver, M1 rises after MEB falls and falls with A1
* MEB is A1 two stages late, so PH1 falls about two stages after PH1E and
* rises with it.
XNM1A M1     A1    VSS   VSS  sg13_lv_nmos w={m1}       l=0.13u ng={fm1}
XNM1X M1     MEB   VSS   VSS  sg13_lv_nmos w={m1/2}     l=0.13u ng={fm1}
XPM1A SM1    A1    VDD   VDD  sg13_lv_pmos w={3*m1}     l=0.13u ng={3*fm1}
XPM1X M1     MEB   SM1   VDD  sg13_lv_pmos w={3*m1}     l=0.13u ng={3*fm1}
XNM1B SM1B   A1B   VSS   VSS  sg13_lv_nmos w={1.5*m1b}  l=0.13u ng={2*fm1b}
XNM1Y M1B    ME    SM1B  VSS  sg13_lv_nmos w={1.5*m1b}  l=0.13u ng={2*fm1b}
XPM1B M1B    A1B   VDD   VDD  sg13_lv_pmos w={2*m1b}    l=0.13u ng={2*fm1b}
XPM1Y M1B    ME    VDD   VDD  sg13_lv_pmos w={m1b}      l=0.13u ng={fm1b}

* PH1 pair
XNA1  M1B    M1    VSS   VSS  sg13_lv_nmos w={a1}       l=0.13u ng={fa1}
XPA1  M1B    M1    VDD   VDD  sg13_lv_pmos w={2*a1}     l=0.13u ng={2*fa1}
XNA1B M1     M1B   VSS   VSS  sg13_lv_nmos w={a1}       l=0.13u ng={fa1}
XPA1B M1     M1B   VDD   VDD  sg13_lv_pmos w={2*a1}     l=0.13u ng={2*fa1}
XN1   PH1    M1    VSS   VSS  sg13_lv_nmos w={wph1}     l=0.13u ng={f1}
XP1   PH1    M1    VDD   VDD  sg13_lv_pmos w={2*wph1}   l=0.13u ng={2*f1}
XN1B  PH1_B  M1B   VSS   VSS  sg13_lv_nmos w={wph1b}    l=0.13u ng={f1b}
XP1B  PH1_B  M1B   VDD   VDD  sg13_lv_pmos w={2*wph1b}  l=0.13u ng={2*f1b}

* ----------------------------------------------------------------------------
* Hold phase
* ----------------------------------------------------------------------------
* hold gate, A2 high and A2B low while CLK is high and PH1 is low
* PH1 is sensed at its predrivers, M1B for PH1 and M1 for PH1_B.
XNA2C A2    CB    VSS   VSS  sg13_lv_nmos w=8u    l=0.13u ng=4
XNA2F A2    M1B   VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=2
XPA2C SA2   CB    VDD   VDD  sg13_lv_pmos w=16u   l=0.13u ng=8
XPA2F A2    M1B   SA2   VDD  sg13_lv_pmos w=16u   l=0.13u ng=8
XNB2C A2B   CT    SB2   VSS  sg13_lv_nmos w=8u    l=0.13u ng=4
XNB2F SB2   M1    VSS   VSS  sg13_lv_nmos w=8u    l=0.13u ng=4
XPB2C A2B   CT    VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3
XPB2F A2B   M1    VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

* PH2 pair
XNM2  M2     A2    VSS   VSS  sg13_lv_nmos w={m2}       l=0.13u ng={fm2}
XPM2  M2     A2    VDD   VDD  sg13_lv_pmos w={2*m2}     l=0.13u ng={2*fm2}
XNM2B M2B    A2B   VSS   VSS  sg13_lv_nmos w={m2b}      l=0.13u ng={fm2b}
XPM2B M2B    A2B   VDD   VDD  sg13_lv_pmos w={2*m2b}    l=0.13u ng={2*fm2b}
XNA2  M2B    M2    VSS   VSS  sg13_lv_nmos w={a2}       l=0.13u ng={fa2}
XPA2  M2B    M2    VDD   VDD  sg13_lv_pmos w={2*a2}     l=0.13u ng={2*fa2}
XNA2B M2     M2B   VSS   VSS  sg13_lv_nmos w={a2}       l=0.13u ng={fa2}
XPA2B M2     M2B   VDD   VDD  sg13_lv_pmos w={2*a2}     l=0.13u ng={2*fa2}
XN2   PH2    M2    VSS   VSS  sg13_lv_nmos w={wph2}     l=0.13u ng={f2}
XP2   PH2    M2    VDD   VDD  sg13_lv_pmos w={2*wph2}   l=0.13u ng={2*f2}
XN2B  PH2_B  M2B   VSS   VSS  sg13_lv_nmos w={wph2b}    l=0.13u ng={f2b}
XP2B  PH2_B  M2B   VDD   VDD  sg13_lv_pmos w={2*wph2b}  l=0.13u ng={2*f2b}

* ----------------------------------------------------------------------------
* Comparator and encoder clocks
* ----------------------------------------------------------------------------
* evaluation delay behind PH2, five stages so that EV follows A2
* CLKC rises as late as the 1.6 ns decision allows at ss, because the RP
* loop through REFP and REFN settles last. More delay here shortens the
* evaluation window at ss before it helps ff.
XNV1  V1    M2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPV1  V1    M2    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNV2  V2    V1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPV2  V2    V1    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNV3  V3    V2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPV3  V3    V2    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNV4  V4    V3    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPV4  V4    V3    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNV5  EV    V4    VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u   $ drives the CLKC predriver
XPV5  EV    V4    VDD   VDD  sg13_lv_pmos w=3u    l=0.13u

* CLKC predriver, falls once EV is high and rises as soon as A2 falls
XNMCA SMC   A2    VSS   VSS  sg13_lv_nmos w={2*mc}    l=0.13u ng={2*fmc}
XNMCV MC    EV    SMC   VSS  sg13_lv_nmos w={2*mc}    l=0.13u ng={2*fmc}
XPMCA MC    A2    VDD   VDD  sg13_lv_pmos w={2*mc}    l=0.13u ng={2*fmc}
XPMCV MC    EV    VDD   VDD  sg13_lv_pmos w={2*mc}    l=0.13u ng={2*fmc}

* CLKC driver
* 28 um for the array's straps and clock gates, about 1 pF. A wider driver
* loads EV through its predriver and shortens the evaluation window.
XNC   CLKC  MC    VSS   VSS  sg13_lv_nmos w={wclkc}   l=0.13u ng={fc}
XPC   CLKC  MC    VDD   VDD  sg13_lv_pmos w={2*wclkc} l=0.13u ng={2*fc}

* CLKD driver
XNK   K     CLK   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPK   K     CLK   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XND   CLKD  K     VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XPD   CLKD  K     VDD   VDD  sg13_lv_pmos w=2u    l=0.13u

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
XWCB   CB     VSS   cparasitic c=3f
XWCT   CT     VSS   cparasitic c=3f
XWA1   A1     VSS   cparasitic c=3f
XWSA1  SA1    VSS   cparasitic c=1f
XWA1B  A1B    VSS   cparasitic c=3f
XWSB1  SB1    VSS   cparasitic c=1f
XWME   ME     VSS   cparasitic c=5f
XWMEB  MEB    VSS   cparasitic c=5f
XWSM1  SM1    VSS   cparasitic c=1f
XWSM1B SM1B   VSS   cparasitic c=1f
XWM1   M1     VSS   cparasitic c=4f
XWM1B  M1B    VSS   cparasitic c=4f
XWA2   A2     VSS   cparasitic c=3f
XWSA2  SA2    VSS   cparasitic c=1f
XWA2B  A2B    VSS   cparasitic c=3f
XWSB2  SB2    VSS   cparasitic c=1f
XWM2   M2     VSS   cparasitic c=4f
XWM2B  M2B    VSS   cparasitic c=4f
XWV1   V1     VSS   cparasitic c=1f
XWV2   V2     VSS   cparasitic c=1f
XWV3   V3     VSS   cparasitic c=1f
XWV4   V4     VSS   cparasitic c=1f
XWEV   EV     VSS   cparasitic c=1f
XWSMC  SMC    VSS   cparasitic c=1f
XWMC   MC     VSS   cparasitic c=4f
XWK    K      VSS   cparasitic c=1f
.ends clock_buffer
