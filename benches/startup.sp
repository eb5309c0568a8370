doocp start-up from zero, en tied high through the supply ramp or rising after it

.param vdd=1.8 vtank=0.9 icp_ua=700
.param en_us=0

.include rtl/ctrl_cosim.spice
.include cells/core.spice
.include cells/doocp.spice

* supply ramp over 1 us from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vtank tank 0 {vtank}
ib 0 ibias 10u
vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}

* en follows vdd when en_us is 0, else it rises at en_us
ben enx 0 v = 'v(vdd)*min(1, max(0, (time - {en_us}*1e-6)/100e-12))'
ren enx en 1k

* clocks in phase once the supply is up
vref refsrc 0 pulse(0 {vdd} 1.001u 100p 100p 4.9n 10n)
vdiv divsrc 0 pulse(0 {vdd} 1.001u 100p 100p 4.9n 10n)
rref refsrc ref 50
rdiv divsrc div 50

vtankpin tank tankpin 0
xdut vdd 0 ref div tankpin ibias en sel0 sel1 vctrlp vctrln doocp
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

.options rshunt=1e12
.save v(vdd) v(tank) v(vctrlp) v(vctrln) v(xdut.hold) v(xdut.vbn) i(vtankpin)

.control
tran 50p 6u uic
if time[length(time)-1] < 6u - 1p
  echo "error: transient stopped early"
  quit 1
end

let last = length(time) - 1
let cm = abs((v(vctrlp) + v(vctrln))/2 - v(tank)[last])
let bias = abs(v(xdut.vbn) - v(xdut.vbn)[last])
if cm[last] > 0.025
  echo "error: the common mode has not settled by the end of the run"
  quit 1
end

* release, last common-mode excursion past 25 mV, last bias excursion past 5 mV
meas tran release when v(xdut.hold)=0.9 fall=last
meas tran cmlast when cm=0.025 cross=last
meas tran biaslast when bias=0.005 cross=last
* the first 10 ns are skipped, because the uic start steps vtank onto the follower gate in one
* time step, which no tank bias can do
meas tran itankmax max i(vtankpin) from=10n to=6u
meas tran itankmin min i(vtankpin) from=10n to=6u

let settle_us = 1e6*max(max(release, cmlast), biaslast)
let vtank_peak_na = 1e9*max(abs(itankmax), abs(itankmin))
print settle_us vtank_peak_na
.endc
.end
