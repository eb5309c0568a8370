doocp supply current at zero phase error

.param vdd=1.8 vtank=0.9 icp_ua=700

.include build/ctrl.spice
.include cells/core.spice
.include cells/doocp.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vdiv divsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refsrc ref 50
rdiv divsrc div 50

xdut vdd 0 ref div tank ibias en sel0 sel1 vctrlp vctrln doocp
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

.options rshunt=1e12

* the outputs start at the tank common mode and are pinned while the operating point is
* solved, because a free output lets newton's first iterates overflow the varactor model
.ic v(vctrlp)={vtank} v(vctrln)={vtank} v(xdut.xlf.zp)={vtank} v(xdut.xlf.zn)={vtank}
.save v(xdut.hold) i(vdd) v(vctrlp) v(vctrln)

.control
tran 20p 1.3u 0 50p
if time[length(time)-1] < 1.3u - 1p
  echo "error: transient stopped early"
  quit 1
end
meas tran release when v(xdut.hold)=0.9 fall=last
if release > 1u
  echo "error: the PFD is released too late for the averaging window"
  quit 1
end
meas tran isupply avg i(vdd) from=1.1u to=1.3u
let idd_ma = -1e3*isupply
print idd_ma
.endc
.end
