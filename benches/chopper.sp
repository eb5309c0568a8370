doocp chopper cancellation of source and sink mismatch with the tails idle

.param vdd=1.8 vtank=0.9 icp_ua=700
.param level=0

.include cells/core.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* tails idle
vup upx 0 0
vupb upbx 0 {vdd}
vdn dnx 0 0
vdnb dnbx 0 {vdd}
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50

* chopping phases as the pfd makes them at the falling edges of a 100 MHz ref, the first
* 1 ns after the start
vchop chopx 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vchopb chopbx 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)
rchop chopx chop 50
rchopb chopbx chopb 50

xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank vctrlp vctrln vctrlp vctrln core
xlf vctrlp vctrln 0 lf

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* differential level held, common mode free
vlevel vctrlp vctrln {level}

* Newton converges from the operating levels of the regulators and drains. Without them
* ngspice falls back to a pseudo-transient, which overflows the kit varactor's charge expression.
* The levels follow the supply, which stands for the corner: the pmos cascode gates sit near
* 0.25 V at ss, 1.62 V and near 1.1 V at ff, 1.98 V.
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000
.param sag={vdd-1.8}
.nodeset v(vctrlp)={vtank+level/2} v(vctrln)={vtank-level/2} v(xlf.zp)={vtank+level/2} v(xlf.zn)={vtank-level/2}
.nodeset v(xcore.fp)={vdd-0.22} v(xcore.fn)={vdd-0.22} v(xcore.dump)={vdd-0.22}
.nodeset v(xcore.xout.da)={vdd-0.2} v(xcore.xout.db)={vdd-0.2} v(xcore.xout.dx)=0.26 v(xcore.xout.dy)=0.26
.nodeset v(xcore.xout.oa)={0.66+2.3*sag} v(xcore.xout.ob)={0.66+2.3*sag} v(xcore.xout.gr)={0.84+2.6*sag} v(xcore.xout.ox)=1.05 v(xcore.xout.oy)=1.05
.nodeset v(xcore.vsink)=0.75

.save i(vlevel) v(chop) v(vctrlp) v(vctrln) v(vdd)

.control
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The node
* voltages at the end of a pseudo-transient become the nodesets of a copy of this deck
* (newton.sp), from which Newton alone finds the DC solution. Where either step fails, both are
* repeated with a longer pseudo-transient. The ramp of optran scales the current sources alone,
* by (1 - cos(pi t/T))/2, and goes on past T, so every schedule ends at an odd multiple of T.
set state = 0
foreach schedule 6u 10u 18u
  if $state = 0
    optran 0 0 0 10n $schedule 2u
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
* six whole cycles after the first exchange, two to settle and four measured
tran 10p 65n 0 20p
set finished = 0
if time[length(time)-1] > 65n - 1p
  set finished = 1
end
if $finished = 0
  echo "error: transient stopped early"
  quit 1
end
wrdata chopper.dat i(vlevel) v(chop) v(vctrlp) v(vctrln)
quit 0
.endc
.end
