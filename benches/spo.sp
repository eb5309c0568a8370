doocp static phase offset from net charge per cycle at zero phase error

.param vdd=1.8 vtank=0.9 icp_ua=700
.param level=0 ref_delay=0 div_delay=0

.include cells/core.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* the pfd is released once the operating point holds
vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* ref and div in phase, each through its own 50 ohm
vref refsrc 0 pulse(0 {vdd} {1n+ref_delay} 100p 100p 4.9n 10n)
rref refsrc ref 50
vdiv divsrc 0 pulse(0 {vdd} {1n+div_delay} 100p 100p 4.9n 10n)
rdiv divsrc div 50

xpfd vdd 0 ref div hold up upb dn dnb chop chopb refck pfd
xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank vctrlp vctrln vctrlp vctrln core
xlf vctrlp vctrln 0 lf
cref refck 0 30f

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* differential level held, common mode free
vlevel vctrlp vctrln {level}

* the outputs are pinned at their levels while the operating point is solved, because
* a free output lets newton's first iterates overflow the varactor's charge expression
.ic v(vctrlp)={vtank+level/2} v(vctrln)={vtank-level/2} v(xlf.zp)={vtank+level/2} v(xlf.zn)={vtank-level/2}

.save i(vlevel) v(ref) v(hold) v(vdd)

.control
set wr_vecnames
set wr_singlescale

alterparam level=-0.4
reset
tran 10p 135n 0 20p
if time[length(time)-1] < 135n - 1p
  echo "error: transient stopped early at -0.4 V"
  quit 1
end
wrdata spo_m04.dat i(vlevel) v(ref) v(hold) v(vdd)

alterparam level=0
reset
tran 10p 135n 0 20p
if time[length(time)-1] < 135n - 1p
  echo "error: transient stopped early at 0 V"
  quit 1
end
wrdata spo_0.dat i(vlevel) v(ref) v(hold) v(vdd)

alterparam level=0.4
reset
tran 10p 135n 0 20p
if time[length(time)-1] < 135n - 1p
  echo "error: transient stopped early at +0.4 V"
  quit 1
end
wrdata spo_p04.dat i(vlevel) v(ref) v(hold) v(vdd)

* calibration step of exactly 20 ps on div
alterparam level=0
alterparam div_delay=20e-12
reset
tran 10p 135n 0 20p
if time[length(time)-1] < 135n - 1p
  echo "error: transient stopped early at 0 V with div delayed"
  quit 1
end
wrdata spo_cal.dat i(vlevel) v(ref) v(hold) v(vdd)
.endc
.end
