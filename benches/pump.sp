doocp pump current, common mode and output resistance over the swing

.param vdd=1.8 vtank=0.9 icp_ua=700
.param up_on=0 down_on=0

.include cells/core.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
* With the default reltol the pin currents scattered by 5 uA from one level to the next. A
* reltol of 1e-6 made the pseudo-transient operating point fail with the new common-mode loop.
.options rshunt=1e12 gminsteps=0 srcsteps=0 reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}
vicp icp 0 {icp_ua}
ricp icp 0 1meg

* pump held, chopper parked
vup upx 0 {up_on*vdd}
vupb upbx 0 {(1-up_on)*vdd}
vdn dnx 0 {down_on*vdd}
vdnb dnbx 0 {(1-down_on)*vdd}
vch chopx 0 {vdd}
vchb chopbx 0 0
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
rch chopx chop 50
rchb chopbx chopb 50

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

* differential hold, common mode free
vlevel vctrlp vctrln dc 0 ac 1

.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(corep)={vtank} v(coren)={vtank}
.nodeset v(xlf.zp)={vtank} v(xlf.zn)={vtank}

.control
* the operating point goes to a pseudo-transient with a 2 us supply ramp when Newton fails,
* because the default fallback steps the varactor's inner node out of range. Without the
* ramp the bias input failed at tt, -40 C.
optran 0 0 0 10n 10u 2u

* idle, up held, down held, each at -0.4, 0 and +0.4 V. Every level is its own operating
* point, because a dc sweep of vlevel continued from the last point into wrong solutions.
* a failed analysis leaves the last plot current, which is caught before its values are read
alterparam up_on=0
alterparam down_on=0
reset
alter vlevel dc=-0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for idle at -0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set idle_m = "$&difference"
set idle_m_cm = "$&common"
alter vlevel dc=0
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for idle at 0 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set idle_z = "$&difference"
set idle_z_cm = "$&common"
alter vlevel dc=0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for idle at 0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set idle_p = "$&difference"
set idle_p_cm = "$&common"
alterparam up_on=1
alterparam down_on=0
reset
alter vlevel dc=-0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for up at -0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set up_m = "$&difference"
set up_m_cm = "$&common"
alter vlevel dc=0
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for up at 0 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set up_z = "$&difference"
set up_z_cm = "$&common"
alter vlevel dc=0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for up at 0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set up_p = "$&difference"
set up_p_cm = "$&common"
alterparam up_on=0
alterparam down_on=1
reset
alter vlevel dc=-0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for down at -0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set down_m = "$&difference"
set down_m_cm = "$&common"
alter vlevel dc=0
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for down at 0 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set down_z = "$&difference"
set down_z_cm = "$&common"
alter vlevel dc=0.4
set before = $curplot
op
strcmp other $curplot $before
if $other = 0
  echo "error: no operating point for down at 0.4 V"
  quit 1
end
let difference = i(vpinp) - i(vpinn)
let common = 1000*((v(vctrlp) + v(vctrln))/2 - v(tank))
set down_p = "$&difference"
set down_p_cm = "$&common"
let icp = 1e-6*v(icp)
set icp_a = "$&icp"

* output conductance at each end of the swing, small signal, because it lies below the
* scatter of the operating points. Plots change with every analysis, so the results are
* kept in variables.
alterparam up_on=0
alterparam down_on=0
reset
alter vlevel dc=0.4
set before = $curplot
ac lin 1 1 1
strcmp other $curplot $before
if $other = 0
  echo "error: no small-signal run at +0.4 V"
  quit 1
end
let conductance = real(i(vpinp) - i(vpinn))
set top_p = "$&conductance"
alter vlevel dc=-0.4
set before = $curplot
ac lin 1 1 1
strcmp other $curplot $before
if $other = 0
  echo "error: no small-signal run at -0.4 V"
  quit 1
end
let conductance = real(i(vpinp) - i(vpinn))
set top_n = "$&conductance"

let icp = $icp_a
let icp_err_pct = 100*(($up_m - $idle_m)/icp - 1)
print icp_err_pct
let icp_err_pct = 100*(($idle_m - $down_m)/icp - 1)
print icp_err_pct
let cm_err_mv = $idle_m_cm
print cm_err_mv
let cm_err_mv = $up_m_cm
print cm_err_mv
let cm_err_mv = $down_m_cm
print cm_err_mv
let icp_err_pct = 100*(($up_z - $idle_z)/icp - 1)
print icp_err_pct
let icp_err_pct = 100*(($idle_z - $down_z)/icp - 1)
print icp_err_pct
let cm_err_mv = $idle_z_cm
print cm_err_mv
let cm_err_mv = $up_z_cm
print cm_err_mv
let cm_err_mv = $down_z_cm
print cm_err_mv
let icp_err_pct = 100*(($up_p - $idle_p)/icp - 1)
print icp_err_pct
let icp_err_pct = 100*(($idle_p - $down_p)/icp - 1)
print icp_err_pct
let cm_err_mv = $idle_p_cm
print cm_err_mv
let cm_err_mv = $up_p_cm
print cm_err_mv
let cm_err_mv = $down_p_cm
print cm_err_mv

* vctrlp at the top of the swing for rout_p, vctrln for rout_n
let rout_p_mohm = 1e-6/abs($top_p)
let rout_n_mohm = 1e-6/abs($top_n)
print rout_p_mohm rout_n_mohm
quit 0
.endc
.end
