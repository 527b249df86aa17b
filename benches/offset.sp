* flash4 offset: threshold of comparator 15 minus ideal, own input
* ============================================================================
* offset.sp                   comparator 15 threshold by bisection
* ============================================================================
* Two searches of 13 steps, one from each stored state of the SR latch. Each
* step runs two warm-up cycles and a measured one at the same input, so the
* tail and the drains start the measured cycle where the last reset left them,
* and reads the sign of OUTN-OUTP at the end of the third evaluation. Inside
* the hysteresis band the warm-up decisions keep the stored state, so the two
* searches still end on the two edges of the band. vos_mv is their mean and
* hysteresis_mv their difference. About 19 s of CPU a sample at tt and at ss.

.include $ROOT/benches/conditions.spice
.param vin=0.35 stored=0
.csparam vdd={vdd} vcm={vcm} vref={vref} period={period} first_edge={first_edge}

* supply and clock
VDD   vdd   0     {vdd}
VCK   clks  0     pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period})
RCK   clks  clk   {r_clk}

* held inputs: 50 ohm source and 7 units of hold capacitance on each net
VSP   sps   0     {vcm+vin/2}
VSN   sns   0     {vcm-vin/2}
VRP   rps   0     {vcm+vref/2}
VRN   rns   0     {vcm-vref/2}
RSP   sps   sp    50
RSN   sns   sn    50
RRP   rps   rp    50
RRN   rns   rn    50
XCSP  sp    0     cap_cmim w=18.7u l=18.7u
XCSN  sn    0     cap_cmim w=18.7u l=18.7u
XCRP  rp    0     cap_cmim w=18.7u l=18.7u
XCRN  rn    0     cap_cmim w=18.7u l=18.7u

* comparator 15 and its latch
XDUT  clk sp sn rn rn rn rn rn rn rn rp rp rp rp rp rp rp outp outn vdd 0 comparator
XSR   outp outn q vdd 0 sr_latch
.ic v(xsr.qi)={stored*vdd} v(xsr.qbi)={(1-stored)*vdd}

.control
option method=gear reltol=1e-4
* the third evaluation, read 0.05 ns before the end of the run
let stop = first_edge + 2*period + 2.4n
let reading = stop - 0.05n
save v(outp) v(outn)
let found = vector(2)
let state = 0
repeat 2
  alterparam stored = $&state
  reset
  let low = -0.05
  let high = 0.05
  repeat 13
    let middle = (low + high)/2
    let positive = vcm + (vref + middle)/2
    let negative = vcm - (vref + middle)/2
    alter vsp dc = $&positive
    alter vsn dc = $&negative
    tran 10p $&stop
    let difference = v(outn) - v(outp)
    meas tran imbalance find difference at=$&reading
    if imbalance > 0
      let high = middle
    else
      let low = middle
    end
    destroy
  end
  let found[state] = (low + high)/2
  let state = state + 1
end
let vos_mv = (found[0] + found[1])/2*1000
let hysteresis_mv = (found[1] - found[0])*1000
print vos_mv hysteresis_mv
.endc
.end
