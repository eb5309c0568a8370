doocp pump current, common mode and output resistance over the swing

.param vdd=1.8 vtank=0.9 icp_ua=700
.param up_on=0 down_on=0

.include cells/core.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
* With the default reltol the pin currents scattered by 5 uA from one level to the next.
.options rshunt=1e12 gminsteps=0 srcsteps=0 reltol=1e-6 vntol=1e-9 abstol=1e-15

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
* idle, up held, down held, each at -0.4, 0 and +0.4 V
dc vlevel -0.4 0.4 0.4
alterparam up_on=1
reset
dc vlevel -0.4 0.4 0.4
alterparam up_on=0
alterparam down_on=1
reset
dc vlevel -0.4 0.4 0.4

* output conductance at each end of the swing, small signal, because it lies below the
* scatter of the operating points. Plots change with every analysis, so the results are
* kept in variables.
alterparam down_on=0
reset
alter vlevel dc=0.4
ac lin 1 1 1
let conductance = real(i(vpinp) - i(vpinn))
set top_p = "$&conductance"
alter vlevel dc=-0.4
ac lin 1 1 1
let conductance = real(i(vpinp) - i(vpinn))
set top_n = "$&conductance"

* a failed operating point ends a sweep early
if length(dc1.v(vctrlp)) <> 3 or length(dc2.v(vctrlp)) <> 3 or length(dc3.v(vctrlp)) <> 3
  echo "error: a sweep stopped early"
  quit 1
end
let icp = 1e-6*dc1.v(icp)[0]
let idle = dc1.i(vpinp) - dc1.i(vpinn)
let up = dc2.i(vpinp) - dc2.i(vpinn)
let down = dc3.i(vpinp) - dc3.i(vpinn)
let idle_cm = (dc1.v(vctrlp) + dc1.v(vctrln))/2 - dc1.v(tank)
let up_cm = (dc2.v(vctrlp) + dc2.v(vctrln))/2 - dc2.v(tank)
let down_cm = (dc3.v(vctrlp) + dc3.v(vctrln))/2 - dc3.v(tank)

foreach point 0 1 2
  let icp_err_pct = 100*((up[$point] - idle[$point])/icp - 1)
  print icp_err_pct
  let icp_err_pct = 100*((idle[$point] - down[$point])/icp - 1)
  print icp_err_pct
  let cm_err_mv = 1000*idle_cm[$point]
  print cm_err_mv
  let cm_err_mv = 1000*up_cm[$point]
  print cm_err_mv
  let cm_err_mv = 1000*down_cm[$point]
  print cm_err_mv
end

* vctrlp at the top of the swing for rout_p, vctrln for rout_n
let rout_p_mohm = 1e-6/abs($top_p)
let rout_n_mohm = 1e-6/abs($top_n)
print rout_p_mohm rout_n_mohm
quit 0
.endc
.end
