doocp common-mode recovery after a change of the pump setting

.param vdd=1.8 vtank=0.9 icp_ua=700
.param step=1n

.include cells/core.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}

* from the setting of the row to the other end of the range, 1 ns after the start
.param first0={(icp_ua==140 || icp_ua==700) ? vdd : 0}
.param first1={(icp_ua>=350) ? vdd : 0}
.param next0={(icp_ua>=350) ? 0 : vdd}
.param next1={(icp_ua>=350) ? 0 : vdd}
vs0 s0x 0 pwl(0 {first0} {step} {first0} {step+100p} {next0})
vs1 s1x 0 pwl(0 {first1} {step} {first1} {step+100p} {next1})
rs0 s0x s0 50
rs1 s1x s1 50

* pump idle, chopper parked
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vch chopx 0 {vdd}
vchb chopbx 0 0
rch chopx chop 50
rchb chopbx chopb 50

xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank vctrlp vctrln vctrlp vctrln core
xlf vctrlp vctrln 0 lf

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* the kit varactor's charge expression overflows under gmin and source stepping
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000
.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(xlf.zp)={vtank} v(xlf.zn)={vtank}

.save v(vctrlp) v(vctrln) v(tank) v(vdd)

.control
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The node
* voltages at the end of a pseudo-transient become the nodesets of a copy of this deck
* (newton.sp), from which Newton alone finds the DC solution. The first pseudo-transient runs
* 2 us with ibias at full. Where either step fails, both are repeated over 10 us and 18 us with
* ibias ramped over 2 us. The ramp of optran scales the current sources alone, by
* (1 - cos(pi t/T))/2, and goes on past T, so every schedule ends at an odd multiple of T.
set state = 0
foreach schedule 2u 10u 18u
  if $state = 0
    set ramp = 2u
    if $schedule < 5u
      set ramp = 0
    end
    optran 0 0 0 10n $schedule $ramp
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
tran 1n 1.2u 0 5n
set finished = 0
if time[length(time)-1] > 1.2u - 1p
  set finished = 1
end
if $finished = 0
  echo "error: transient stopped early"
  quit 1
end
wrdata selstep.dat v(vctrlp) v(vctrln) v(tank)
.endc
.end
