* flash4 noise: comparator input noise, an estimate from .noise
* ============================================================================
* noise.sp                    input-referred noise of comparator 15
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate. The input
* stage alone is frozen in its integration (tail on, DL and DR held 0.6 V
* below VDD through sense sources) and its differential drain current noise is
* referred to the input. A transient of the whole cell measures the
* integration time T, clock to a 0.6 V drop of DL and DR, where the release
* devices hand DL and DR over to the second stage. T is taken in the third
* cycle, after two warm-up cycles, so the tail starts where reset leaves it.
* The input spectrum is weighted by sinc^2(pi f T), the response of an
* integrate-and-dump window. The second stage is left out. About 3 s of CPU.

.include $ROOT/benches/conditions.spice
.param drop=0.6
.csparam vdd={vdd}
.csparam drop={drop}

* supply and clock
VDD   vdd   0     {vdd}
VCK   clks  0     pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period})
RCK   clks  clk   {r_clk}

* differential input at the threshold of comparator 15
VIN   vin   0     dc 0.35 ac 1
ESP   sp    vcmn  vin   0  0.5
ESN   sn    vcmn  vin   0  -0.5
VCMN  vcmn  0     {vcm}
VRP   rp    0     {vcm+vref/2}
VRN   rn    0     {vcm-vref/2}

* whole cell, for the integration time
XTR   clk sp sn rn rn rn rn rn rn rn rp rp rp rp rp rp rp otp otn vdd 0 comparator

* input stage alone, drains held and their currents sensed
XNS   vdd sp sn rn rn rn rn rn rn rn rp rp rp rp rp rp rp dl dr 0 comparator_input
VDL   hl    dl    0
VDR   hr    dr    0
VHL   hl    0     {vdd-drop}
VHR   hr    0     {vdd-drop}
HOUL  out   mid   VDL   1
HOUR  mid   0     VDR   -1

.control
option method=gear reltol=1e-4
let half = vdd/2
let level = vdd - drop
tran 5p 12n
let common = (v(xtr.dl) + v(xtr.dr))/2
meas tran integration trig v(clk) val=$&half rise=3 targ common val=$&level fall=3
noise v(out) vin dec 20 1e5 1e11
setplot noise1
let integration = tran1.integration
let x = pi*frequency*integration
let weight = (sin(x)/x)^2
let weighted = inoise_spectrum^2*weight
let total = integ(weighted)
let vn_mv = sqrt(total[length(total)-1])*1e3
print integration vn_mv
.endc
.end
