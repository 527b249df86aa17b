* ============================================================================
* track_hold.spice            bottom-plate track-and-hold, bootstrapped
* ============================================================================
* One 525 fF cap_cmim unit serves seven comparator gates (75 fF a gate). Every
* top-plate switch scales with the units of its net, so its charge injection
* moves the five nets alike.
* In hold, every net's kick current from the comparator tails returns
* through a bottom-plate switch whose width scales with the units it serves,
* about 450 ohm times the gates served at tt, so the five nets droop alike
* without help from the sources. Switches at 0 V have their gates at VDD and
* those at VCMI and REFP are bootstrapped. Sized alike at tt, the two kinds
* then differ by at most 17 % from ss to ff. The pins may add up to 84 ohm
* times the gates they serve (VCMI 0.4 ohm, REFN 1 ohm, REFP 3 ohm).
* Bootstrap nodes: G switch gate, T and B capacitor plates, P gate of the
* pass pMOS, X pull-down cascode. G rises to the input plus about 0.8 VDD,
* so the gate-to-bulk voltage of the boosted nMOS and the junctions of G and
* T to the substrate exceed VDD. With the channel inverted, no gate-source,
* gate-drain or drain-source pair does, except at the turn-on edge, where P
* overshoots VDD by up to 55 mV and T-G exceeds VDD by up to 60 mV for
* about 40 ps at tt (below).

.subckt track_hold VINP VINN VCMI REFP REFN VCM PH1E PH1E_B PH1 PH1_B PH2 PH2_B
+ SP SN RP RN CM VDD VSS

* ----------------------------------------------------------------------------
* Sampling capacitors, top plate on the comparator net
* ----------------------------------------------------------------------------
* SP, 15 units, bottom plate tracks VINN
XCSP1  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP2  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP3  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP4  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP5  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP6  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP7  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP8  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP9  SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP10 SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP11 SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP12 SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP13 SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP14 SP   BSP  cap_cmim w=18.68u l=18.68u
XCSP15 SP   BSP  cap_cmim w=18.68u l=18.68u

* SN, 15 units, bottom plate tracks VINP
XCSN1  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN2  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN3  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN4  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN5  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN6  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN7  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN8  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN9  SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN10 SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN11 SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN12 SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN13 SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN14 SN   BSN  cap_cmim w=18.68u l=18.68u
XCSN15 SN   BSN  cap_cmim w=18.68u l=18.68u

* RP, 4 units swapped from REFN to REFP, 4 units fixed on REFN
XCRP1  RP   BRP  cap_cmim w=18.68u l=18.68u
XCRP2  RP   BRP  cap_cmim w=18.68u l=18.68u
XCRP3  RP   BRP  cap_cmim w=18.68u l=18.68u
XCRP4  RP   BRP  cap_cmim w=18.68u l=18.68u
XCRP5  RP   FRP  cap_cmim w=18.68u l=18.68u
XCRP6  RP   FRP  cap_cmim w=18.68u l=18.68u
XCRP7  RP   FRP  cap_cmim w=18.68u l=18.68u
XCRP8  RP   FRP  cap_cmim w=18.68u l=18.68u

* RN, 4 units swapped from REFP to REFN, 4 units fixed on REFN
XCRN1  RN   BRN  cap_cmim w=18.68u l=18.68u
XCRN2  RN   BRN  cap_cmim w=18.68u l=18.68u
XCRN3  RN   BRN  cap_cmim w=18.68u l=18.68u
XCRN4  RN   BRN  cap_cmim w=18.68u l=18.68u
XCRN5  RN   FRN  cap_cmim w=18.68u l=18.68u
XCRN6  RN   FRN  cap_cmim w=18.68u l=18.68u
XCRN7  RN   FRN  cap_cmim w=18.68u l=18.68u
XCRN8  RN   FRN  cap_cmim w=18.68u l=18.68u

* CM, 14 units on VSS through an always-on switch
XCCM1  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM2  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM3  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM4  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM5  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM6  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM7  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM8  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM9  CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM10 CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM11 CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM12 CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM13 CM   FCM  cap_cmim w=18.68u l=18.68u
XCCM14 CM   FCM  cap_cmim w=18.68u l=18.68u

* ----------------------------------------------------------------------------
* Top-plate reset to VCM, on PH1E
* ----------------------------------------------------------------------------
* 32 um pMOS and 8 um nMOS a unit, about 9 ohm on SP at ss, for a
* previous-sample memory near 0.5 % at ss. Only the pMOS conducts at 0.9 V
* there, and the nMOS cancels part of the PH1E_B feedthrough.
XRSPP  SP   PH1E_B VCM VDD  sg13_lv_pmos w=480u  l=0.13u ng=24
XRSPN  SP   PH1E   VCM VSS  sg13_lv_nmos w=120u   l=0.13u ng=24
XRSNP  SN   PH1E_B VCM VDD  sg13_lv_pmos w=480u  l=0.13u ng=24
XRSNN  SN   PH1E   VCM VSS  sg13_lv_nmos w=120u   l=0.13u ng=24
XRRPP  RP   PH1E_B VCM VDD  sg13_lv_pmos w=256u  l=0.13u ng=13
XRRPN  RP   PH1E   VCM VSS  sg13_lv_nmos w=64u   l=0.13u ng=13
XRRNP  RN   PH1E_B VCM VDD  sg13_lv_pmos w=256u  l=0.13u ng=13
XRRNN  RN   PH1E   VCM VSS  sg13_lv_nmos w=64u   l=0.13u ng=13
XRCMP  CM   PH1E_B VCM VDD  sg13_lv_pmos w=448u  l=0.13u ng=22
XRCMN  CM   PH1E   VCM VSS  sg13_lv_nmos w=112u   l=0.13u ng=22

* ----------------------------------------------------------------------------
* Signal switches, nMOS gate bootstrapped
* ----------------------------------------------------------------------------
* track, VINN to SP bottom plates and VINP to SN bottom plates
* about 9 ohm at ss, with the reset switches 1.6 times their first widths, so
* that the memory of a full-scale input near Nyquist moves no transition by
* more than about 4 mV at ss
XSTN   BSP  GTN    VINN VSS  sg13_lv_nmos w=160u  l=0.13u ng=32
XSTNP  BSP  PH1_B  VINN VDD  sg13_lv_pmos w=80u   l=0.13u ng=16
XSTP   BSN  GTP    VINP VSS  sg13_lv_nmos w=160u  l=0.13u ng=32
XSTPP  BSN  PH1_B  VINP VDD  sg13_lv_pmos w=80u   l=0.13u ng=16

* hold, VCMI to both bottom plates from one bootstrap, since VCMI is the
* source of both. 4.4 ohm at tt (845 ohm um), 15 units.
XSHN   BSP  GHD    VCMI VSS  sg13_lv_nmos w=192u  l=0.13u ng=48
XSHNP  BSP  PH2_B  VCMI VDD  sg13_lv_pmos w=96u   l=0.13u ng=24
XSHP   BSN  GHD    VCMI VSS  sg13_lv_nmos w=192u  l=0.13u ng=48
XSHPP  BSN  PH2_B  VCMI VDD  sg13_lv_pmos w=96u   l=0.13u ng=24

* ----------------------------------------------------------------------------
* Bootstraps
* ----------------------------------------------------------------------------
* At turn-on T-G stays within VDD only while B stays below G plus VDD less
* the capacitor voltage (about 25 mV), and B stays above VSS only while G's
* gate charge is fed into the capacitor. B2 is wide for both. Until G passes
* VDD-Vt it holds T near VDD, and so B near VSS, against the charge that B7
* moves from P into B and against the pull of G. This costs about 20 mV of
* boost on the track switches. B4 feeds G's charge from the input but lifts
* B ahead of G, so it is no wider than a dip below VSS needs. The capacitor
* on P slows its overshoot at turn-on. B11 holds X at VDD while the switch
* is on, because B9 alone would leave X at VDD-Vt and more than VDD across
* B9 for inputs above 0.75 V. B10 is narrow so that X falls no faster than G
* at turn-off, except on the track switches, where 1 um left the switch
* conducting at the CLKC edge at ff (SP 2.3 mV short). With 4 um, G is below
* the input 0.1 ns after PH2 rises and B9 still sees at most 1.17 V at ff.
* B1 and B2 recharge the capacitor within the off phase at ss.

* track switch of SP, from VINN
XCBTN  TTN  BTN    cap_cmim w=40.5u l=40.5u
XBTN1  BTN  PH1_B  VSS  VSS  sg13_lv_nmos w=12.8u    l=0.13u ng=3
XBTN2  TTN  GTN    VDD  TTN  sg13_lv_pmos w=153.6u  l=0.13u ng=36  $ T held at VDD until G rises
XBTN3  BTN  GTN    VINN VSS  sg13_lv_nmos w=25.6u   l=0.13u ng=6
XBTN4  BTN  PH1    VINN VSS  sg13_lv_nmos w=4.8u    l=0.13u        $ B leads G by 85 mV at most
XBTN5  GTN  PTN    TTN  TTN  sg13_lv_pmos w=38.4u   l=0.13u ng=10
XBTN6  PTN  PH1    VDD  VDD  sg13_lv_pmos w=3.2u    l=0.13u
XBTN7  PTN  PH1    BTN  VSS  sg13_lv_nmos w=12.8u    l=0.13u ng=3
XBTN8  PTN  GTN    BTN  VSS  sg13_lv_nmos w=1.6u    l=0.13u
XBTN9  GTN  VDD    XTN  VSS  sg13_lv_nmos w=38.4u   l=0.13u ng=10
XBTN10 XTN  PH1_B  VSS  VSS  sg13_lv_nmos w=6.4u    l=0.13u
XBTN11 XTN  PH1_B  VDD  VDD  sg13_lv_pmos w=1.6u    l=0.13u

* track switch of SN, from VINP
XCBTP  TTP  BTP    cap_cmim w=40.5u l=40.5u
XBTP1  BTP  PH1_B  VSS  VSS  sg13_lv_nmos w=12.8u    l=0.13u ng=3
XBTP2  TTP  GTP    VDD  TTP  sg13_lv_pmos w=153.6u  l=0.13u ng=36  $ T held at VDD until G rises
XBTP3  BTP  GTP    VINP VSS  sg13_lv_nmos w=25.6u   l=0.13u ng=6
XBTP4  BTP  PH1    VINP VSS  sg13_lv_nmos w=4.8u    l=0.13u        $ B leads G by 85 mV at most
XBTP5  GTP  PTP    TTP  TTP  sg13_lv_pmos w=38.4u   l=0.13u ng=10
XBTP6  PTP  PH1    VDD  VDD  sg13_lv_pmos w=3.2u    l=0.13u
XBTP7  PTP  PH1    BTP  VSS  sg13_lv_nmos w=12.8u    l=0.13u ng=3
XBTP8  PTP  GTP    BTP  VSS  sg13_lv_nmos w=1.6u    l=0.13u
XBTP9  GTP  VDD    XTP  VSS  sg13_lv_nmos w=38.4u   l=0.13u ng=10
XBTP10 XTP  PH1_B  VSS  VSS  sg13_lv_nmos w=6.4u    l=0.13u
XBTP11 XTP  PH1_B  VDD  VDD  sg13_lv_pmos w=1.6u    l=0.13u

* hold switches, from VCMI
XCBHD  THD  BHD    cap_cmim w=59u l=59u
XBHD1  BHD  PH2_B  VSS  VSS  sg13_lv_nmos w=16u   l=0.13u ng=4
XBHD2  THD  GHD    VDD  THD  sg13_lv_pmos w=256u  l=0.13u ng=64  $ T held at VDD until G rises
XBHD3  BHD  GHD    VCMI VSS  sg13_lv_nmos w=48u   l=0.13u ng=12
XBHD4  BHD  PH2    VCMI VSS  sg13_lv_nmos w=10u   l=0.13u ng=3   $ B above VSS while G draws
XBHD5  GHD  PHD    THD  THD  sg13_lv_pmos w=72u   l=0.13u ng=18
XBHD6  PHD  PH2    VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XBHD7  PHD  PH2    BHD  VSS  sg13_lv_nmos w=24u   l=0.13u ng=6
XBHD8  PHD  GHD    BHD  VSS  sg13_lv_nmos w=1u    l=0.13u
XBHD9  GHD  VDD    XHD  VSS  sg13_lv_nmos w=72u   l=0.13u ng=18
XBHD10 XHD  PH2_B  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XBHD11 XHD  PH2_B  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u

* hold switch of RP, from REFP
* The VCMI bootstrap scaled to its switch.
XCBRH  TRH  BRH    cap_cmim w=22u l=22u
XBRH1  BRH  PH2_B  VSS  VSS  sg13_lv_nmos w=2u    l=0.13u
XBRH2  TRH  GRH    VDD  TRH  sg13_lv_pmos w=24u   l=0.13u ng=12  $ T held at VDD until G rises
XBRH3  BRH  GRH    REFP VSS  sg13_lv_nmos w=6u    l=0.13u ng=2
XBRH4  BRH  PH2    REFP VSS  sg13_lv_nmos w=1.5u  l=0.13u        $ B above VSS while G draws
XBRH5  GRH  PRH    TRH  TRH  sg13_lv_pmos w=10u   l=0.13u ng=2
XBRH6  PRH  PH2    VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XBRH7  PRH  PH2    BRH  VSS  sg13_lv_nmos w=4u    l=0.13u
XBRH8  PRH  GRH    BRH  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XBRH9  GRH  VDD    XRH  VSS  sg13_lv_nmos w=10u   l=0.13u ng=2
XBRH10 XRH  PH2_B  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XBRH11 XRH  PH2_B  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------------
* Every switch that conducts in hold is sized for equal droop per gate, 16 ohm
* for four units at tt, not for the step alone.
* RP swap: REFN in track, REFP in hold through a bootstrapped switch, since a
* plain gate at 0.35 V gave 3 times the resistance of the REFN switches at ss
XFRPT  BRP  PH1    REFN VSS  sg13_lv_nmos w=20u   l=0.13u ng=4
XFRPTP BRP  PH1_B  REFN VDD  sg13_lv_pmos w=5u    l=0.13u
XFRPH  BRP  GRH    REFP VSS  sg13_lv_nmos w=52u   l=0.13u ng=13  $ 16 ohm at tt, 824 ohm um
XFRPHP BRP  PH2_B  REFP VDD  sg13_lv_pmos w=16u   l=0.13u ng=4

* RN swap: REFP in track, REFN in hold
XFRNT  BRN  PH1    REFP VSS  sg13_lv_nmos w=40u   l=0.13u ng=8
XFRNTP BRN  PH1_B  REFP VDD  sg13_lv_pmos w=10u   l=0.13u ng=2
XFRNH  BRN  PH2    REFN VSS  sg13_lv_nmos w=40u   l=0.13u ng=10  $ 16 ohm at tt, 640 ohm um
XFRNHP BRN  PH2_B  REFN VDD  sg13_lv_pmos w=10u   l=0.13u ng=2

* fixed halves and CM, always on, 10 um a unit like the RN hold switch
XFRP   FRP  VDD    REFN VSS  sg13_lv_nmos w=40u   l=0.13u ng=10
XFRN   FRN  VDD    REFN VSS  sg13_lv_nmos w=40u   l=0.13u ng=10
XFCM   FCM  VDD    VSS  VSS  sg13_lv_nmos w=140u  l=0.13u ng=35

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
* bottom plates, 2.5 fF a unit
XWBSP  BSP  VSS  cparasitic c=38f
XWBSN  BSN  VSS  cparasitic c=38f
XWBRP  BRP  VSS  cparasitic c=10f
XWBRN  BRN  VSS  cparasitic c=10f
XWFRP  FRP  VSS  cparasitic c=10f
XWFRN  FRN  VSS  cparasitic c=10f
XWFCM  FCM  VSS  cparasitic c=35f

* bootstrap nodes
XWGTN  GTN  VSS  cparasitic c=8f
XWTTN  TTN  VSS  cparasitic c=4f
XWBTN  BTN  VSS  cparasitic c=8f
XWPTN  PTN  VSS  cparasitic c=1f
XCPTN  PTN  VSS  cap_cmim w=5u l=5u
XWXTN  XTN  VSS  cparasitic c=1f
XWGTP  GTP  VSS  cparasitic c=8f
XWTTP  TTP  VSS  cparasitic c=4f
XWBTP  BTP  VSS  cparasitic c=8f
XWPTP  PTP  VSS  cparasitic c=1f
XCPTP  PTP  VSS  cap_cmim w=5u l=5u
XWXTP  XTP  VSS  cparasitic c=1f
XWGHD  GHD  VSS  cparasitic c=8f
XWTHD  THD  VSS  cparasitic c=4f
XWBHD  BHD  VSS  cparasitic c=6f
XWPHD  PHD  VSS  cparasitic c=1f
XCPHD  PHD  VSS  cap_cmim w=5u l=5u
XWXHD  XHD  VSS  cparasitic c=1f
XWGRH  GRH  VSS  cparasitic c=2f
XWTRH  TRH  VSS  cparasitic c=1f
XWBRH  BRH  VSS  cparasitic c=2f
XWPRH  PRH  VSS  cparasitic c=1f
XCPRH  PRH  VSS  cap_cmim w=3u l=3u      $ P overshoot within that of the VCMI bootstrap
XWXRH  XRH  VSS  cparasitic c=1f
.ends track_hold
