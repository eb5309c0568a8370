doocp static phase offset from net charge per cycle at zero phase error

.param vdd=1.8 vtank=0.9 icp_ua=700
.param period=10n first_settle=4 ramp=2 settle=5 measured=4 calibrated=5

* reference cycle k has its rising ref edge at 1 ns + k periods. The first level starts at the
* operating point and settles over first_settle cycles after the release of the PFD. Each later
* level starts with ramp cycles and runs settle plus measured cycles. Level 0 adds calibrated
* cycles with div 20 ps late. measure.spo picks each level by its value and skips the settling
* cycles. The run starts at -0.4 V, because a step from zero to -0.4 V moved the common mode
* 1.7 to 4.6 mV.
.param first=1
.param zero_at={first+first_settle+measured}
.param late_at={zero_at+ramp+settle+measured}
.param high_at={late_at+calibrated}
.param stop_at={high_at+ramp+settle+measured}
.param stop={stop_at*period}
.csparam stop={stop_at*period}

.include cells/core.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
* trtol=1 lets the truncation error place fine steps at the pump edges alone, so the maximum
* step can be long. The default trtol with a 20 ps maximum step read the calibration 6 % low.
.options rshunt=1e12 gminsteps=0 srcsteps=0 trtol=1 itl1=1000

* supplies and bias
vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* pfd held through the operating point, released before the first cycle
vhold holdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rhold holdsrc hold 50

* ref and div in phase, div 20 ps late from cycle late_at until cycle high_at. The switch
* falls a quarter period ahead of a ref edge, where div is low in both copies.
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
rref refsrc ref 50
vdivon diveven 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
vdivlate divlate 0 pulse(0 {vdd} 1.02n 100p 100p 4.9n {period})
bdiv divsrc 0 v = (time > {1n+late_at*period-2.5n} && time < {1n+high_at*period-2.5n}) ? v(divlate) : v(diveven)
rdiv divsrc div 50

xpfd vdd 0 ref div hold up upb dn dnb chop chopb refck pfd
cref refck 0 30f

* the core's own output current is read between its pins and the outputs
xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank corep coren corep coren core
vpinp corep vctrlp 0
vpinn coren vctrln 0
xlf vctrlp vctrln 0 lf

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* differential level -0.4, 0 and +0.4 V, common mode free. Each ramp runs from 1 ns after a
* phase comparison to 4 ns ahead of the ref edge ramp cycles later. A 2 ns ramp threw the
* common mode 2 to 3 mV, and at ff_hot, 70 uA the charge per cycle still wandered ten cycles
* later, because the common-mode correction converts to differential current while the outputs
* stand apart.
.param ramp_start={1n+1n} ramp_stop={1n+ramp*period-4n}
vlevel vctrlp vctrln pwl(0 -0.4 {zero_at*period+ramp_start} -0.4 {zero_at*period+ramp_stop} 0
+ {high_at*period+ramp_start} 0 {high_at*period+ramp_stop} 0.4)

.nodeset v(vctrlp)={vtank-0.2} v(vctrln)={vtank+0.2} v(corep)={vtank-0.2} v(coren)={vtank+0.2}
.nodeset v(xlf.zp)={vtank-0.2} v(xlf.zn)={vtank+0.2}

.save i(vpinp) i(vpinn) v(vctrlp) v(vctrln) v(ref) v(div) v(hold) v(vdd)

.control
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The node
* voltages at the end of a pseudo-transient become the nodesets of a copy of this deck
* (newton.sp), from which Newton alone finds the DC solution. Where either step fails, both are
* repeated with a longer pseudo-transient. The ramp of optran scales ibias by
* (1 - cos(pi t/T))/2 and keeps swinging after T, so every schedule ends at an odd multiple of
* its ramp, where ibias is at full.
set state = 0
foreach schedule 3u 10u 18u
  if $schedule = 3u
    set bias_ramp = 1u
  else
    set bias_ramp = 2u
  end
  if $state = 0
    optran 0 0 0 10n $schedule $bias_ramp
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" run.sp
      destroy all
      remcirc
      source newton.sp
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        set state = 1
      end
    end
  end
end
if $state = 0
  echo "error: no operating point"
  quit 1
end
set wr_vecnames
set wr_singlescale
tran 10p $&stop 0 1n
set finished = 0
if time[length(time)-1] > stop - 1p
  set finished = 1
end
if $finished = 0
  echo "error: transient stopped early"
  quit 1
end
let ipin = i(vpinp) - i(vpinn)
wrdata spo.dat ipin v(vctrlp) v(vctrln) v(ref) v(div) v(hold) v(vdd)
quit 0
.endc
.end
