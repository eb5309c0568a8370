doocp pump current, common mode and output resistance over the swing

.param vdd=1.8 vtank=0.9 icp_ua=700
.param slot=3u

.include cells/core.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}
vicp icp 0 {icp_ua}
ricp icp 0 1meg

* three slots of start-up, then levels -0.4, 0 and +0.4 V, each idle, up and down,
* then +0.3, -0.4 and -0.3 V idle
vup upx 0 pwl(0 0 {4*slot} 0 {4*slot+1n} {vdd} {5*slot} {vdd} {5*slot+1n} 0
+ {7*slot} 0 {7*slot+1n} {vdd} {8*slot} {vdd} {8*slot+1n} 0
+ {10*slot} 0 {10*slot+1n} {vdd} {11*slot} {vdd} {11*slot+1n} 0)
vupb upbx 0 pwl(0 {vdd} {4*slot} {vdd} {4*slot+1n} 0 {5*slot} 0 {5*slot+1n} {vdd}
+ {7*slot} {vdd} {7*slot+1n} 0 {8*slot} 0 {8*slot+1n} {vdd}
+ {10*slot} {vdd} {10*slot+1n} 0 {11*slot} 0 {11*slot+1n} {vdd})
vdn dnx 0 pwl(0 0 {5*slot} 0 {5*slot+1n} {vdd} {6*slot} {vdd} {6*slot+1n} 0
+ {8*slot} 0 {8*slot+1n} {vdd} {9*slot} {vdd} {9*slot+1n} 0
+ {11*slot} 0 {11*slot+1n} {vdd} {12*slot} {vdd} {12*slot+1n} 0)
vdnb dnbx 0 pwl(0 {vdd} {5*slot} {vdd} {5*slot+1n} 0 {6*slot} 0 {6*slot+1n} {vdd}
+ {8*slot} {vdd} {8*slot+1n} 0 {9*slot} 0 {9*slot+1n} {vdd}
+ {11*slot} {vdd} {11*slot+1n} 0 {12*slot} 0 {12*slot+1n} {vdd})
vch chopx 0 {vdd}
vchb chopbx 0 0
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
rch chopx chop 50
rchb chopbx chopb 50

xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank vctrlp vctrln vctrlp vctrln core
xlf vctrlp vctrln 0 lf

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* differential hold, common mode free
vdiff vctrlp vctrln pwl(0 -0.4 {6*slot} -0.4 {6*slot+10n} 0 {9*slot} 0 {9*slot+10n} 0.4
+ {12*slot} 0.4 {12*slot+10n} 0.3 {13*slot} 0.3 {13*slot+10n} -0.4 {14*slot} -0.4 {14*slot+10n} -0.3)

* no operating point is solved, so the outputs start from their first level and every other
* node from zero
.ic v(vctrlp)={vtank-0.2} v(vctrln)={vtank+0.2} v(xlf.zp)={vtank-0.2} v(xlf.zn)={vtank+0.2}

.save v(vctrlp) v(vctrln) v(tank) v(icp) i(vdiff)

.control
tran 2n 45u uic
if time[length(time)-1] < 45u - 1p
  echo "error: transient stopped early"
  quit 1
end

let cm = (v(vctrlp) + v(vctrln))/2 - v(tank)
let current = i(vdiff)
let icp = v(icp)[0]

* slot averages over the last sixth of each slot
let average = vector(15)
let common = vector(15)
let n = 0
while n < 15
  let stop = (n + 1)*3u
  let start = stop - 0.5u
  meas tran aslot avg current from=$&start to=$&stop
  meas tran cslot avg cm from=$&start to=$&stop
  let average[n] = aslot
  let common[n] = cslot
  let n = n + 1
end

* each level: idle, up, down
foreach base 3 6 9
  let icp_err_pct = 100*(2e6*(average[$base+1] - average[$base])/icp - 1)
  print icp_err_pct
  let icp_err_pct = 100*(2e6*(average[$base] - average[$base+2])/icp - 1)
  print icp_err_pct
  let cm_err_mv = 1000*common[$base]
  print cm_err_mv
  let cm_err_mv = 1000*common[$base+1]
  print cm_err_mv
  let cm_err_mv = 1000*common[$base+2]
  print cm_err_mv
end

* per-side output resistance at the swing ends
let rout_p_mohm = 1e-6*0.1/(2*abs(average[9] - average[12]))
let rout_n_mohm = 1e-6*0.1/(2*abs(average[13] - average[14]))
print rout_p_mohm rout_n_mohm
.endc
.end
