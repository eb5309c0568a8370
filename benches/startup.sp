doocp start-up from zero, en tied high and en rising after the supply ramp

.param vdd=1.8 vtank=0.9 icp_ua=700

.include cells/doocp.spice

* supply ramp over 1 us from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vtank tank 0 {vtank}
vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}

* clocks in phase once the supply is up
vref refsrc 0 pulse(0 {vdd} 1.001u 100p 100p 4.9n 10n)
vdiv divsrc 0 pulse(0 {vdd} 1.001u 100p 100p 4.9n 10n)

* en tied high through the ramp
rref1 refsrc ref1 50
rdiv1 divsrc div1 50
ib1 0 ibias1 10u
ren1 vdd en1 1k
vtank1 tank tank1 0
xdut1 vdd 0 ref1 div1 tank1 ibias1 en1 sel0 sel1 vp1 vn1 doocp
xv1a tank1 vp1 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv1b tank1 vp1 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv1c tank1 vn1 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv1d tank1 vn1 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* en rising 0.5 us after the ramp
rref2 refsrc ref2 50
rdiv2 divsrc div2 50
ib2 0 ibias2 10u
ven2 enx2 0 pwl(0 0 1.5u 0 1.5001u {vdd})
ren2 enx2 en2 1k
vtank2 tank tank2 0
xdut2 vdd 0 ref2 div2 tank2 ibias2 en2 sel0 sel1 vp2 vn2 doocp
xv2a tank2 vp2 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv2b tank2 vp2 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv2c tank2 vn2 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xv2d tank2 vn2 0 sky130_fd_pr__cap_var_lvt w=10 l=1

.ic v(vdd)=0 v(vp1)=0 v(vn1)=0 v(vp2)=0 v(vn2)=0
.options rshunt=1e12
.save v(vdd) v(tank) v(vp1) v(vn1) v(vp2) v(vn2) v(xdut1.hold) v(xdut2.hold) v(xdut1.vbn) v(xdut2.vbn) i(vtank1) i(vtank2)

.control
tran 50p 5u uic
if time[length(time)-1] < 5u - 1p
  echo "error: transient stopped early"
  quit 1
end

let vt = v(tank)[length(time)-1]
let cm1 = abs((v(vp1) + v(vn1))/2 - vt)
let cm2 = abs((v(vp2) + v(vn2))/2 - vt)
let bias1 = abs(v(xdut1.vbn) - v(xdut1.vbn)[length(time)-1])
let bias2 = abs(v(xdut2.vbn) - v(xdut2.vbn)[length(time)-1])

* release, last common-mode excursion past 25 mV, last bias excursion past 5 mV
meas tran release1 when v(xdut1.hold)=0.9 fall=last
meas tran release2 when v(xdut2.hold)=0.9 fall=last
meas tran cmlast1 when cm1=0.025 cross=last
meas tran cmlast2 when cm2=0.025 cross=last
meas tran biaslast1 when bias1=0.005 cross=last
meas tran biaslast2 when bias2=0.005 cross=last
meas tran ivtank1 max i(vtank1)
meas tran ivtank1n min i(vtank1)
meas tran ivtank2 max i(vtank2)
meas tran ivtank2n min i(vtank2)

let settle_us = 1e6*max(max(release1, cmlast1), biaslast1)
print settle_us
let settle_us = 1e6*max(max(release2, cmlast2), biaslast2)
print settle_us
let vtank_peak_na = 1e9*max(max(abs(ivtank1), abs(ivtank1n)), max(abs(ivtank2), abs(ivtank2n)))
print vtank_peak_na
.endc
.end
