doocp start-up from zero, en tied high through the supply ramp or rising after it

.param vdd=1.8 vtank=0.9 icp_ua=700
.param en_us=0

.include rtl/ctrl_cosim.spice
.include cells/core.spice

* supply ramp over 1 us from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vtank tank 0 {vtank}
ib 0 ibias 10u
vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}
vicp icp 0 {icp_ua}
ricp icp 0 1meg

* en follows vdd when en_us is 0, else it rises at en_us
ben enx 0 v = 'v(vdd)*min(1, max(0, (time - {en_us}*1e-6)/100e-12))'
ren enx en 1k

* div lags ref by 1 ns and leads it by 1 ns on alternate cycles, so that every released cycle
* fires a known up or down pulse
vref refsrc 0 pulse(0 {vdd} 1.001u 100p 100p 4.9n 10n)
vdiv divsrc 0 pwl(0 0 1u 0 1.002u 0 1.0021u {vdd} 1.0070u {vdd} 1.0071u 0
+ 1.0100u 0 1.0101u {vdd} 1.0150u {vdd} 1.0151u 0 1.0200u 0) r=1.0000u
rref refsrc ref 50
rdiv divsrc div 50

* the macro's top level as in cells/doocp.spice, with ammeters between the core and the loop
* filter, because the pump charge never reaches the macro's pins
vtankpin tank tankpin 0
xpfd vdd 0 ref div hold up upb dn dnb chop chopb refck pfd
xctrl vdd 0 refck en bgood sel0 sel1 hold s0 s1 ctrl
xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tankpin vctrlp vctrln vctrlp vctrln core
vmp vctrlp loadp 0
vmn vctrln loadn 0
xlf loadp loadn 0 lf
cwup up 0 15f
cwupb upb 0 15f
cwdn dn 0 15f
cwdnb dnb 0 15f
cwchop chop 0 30f
cwchopb chopb 0 30f
cwp loadp 0 100f
cwn loadn 0 100f
xvp1 tank loadp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank loadp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank loadn 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank loadn 0 sky130_fd_pr__cap_var_lvt w=10 l=1

.options rshunt=1e12
.save v(icp) v(vdd) v(tank) v(ref) v(div) v(vctrlp) v(vctrln) v(hold) i(vmp) i(vmn) i(vtankpin)
+ v(xcore.xout.oa) v(xcore.xout.ob) v(xcore.xout.ox) v(xcore.xout.oy)
+ v(xcore.xout.gr)

.control
set wr_vecnames
set wr_singlescale

* ngspice drops the truncation tolerance to 1 for the d_cosim logic. The analog default of 7 is
* restored, because the figures hold with it on 0.6 of the time points.
set xtrtol=7
tran 50p 3u 0 200p uic
if time[length(time)-1] < 3u - 1p
  echo "error: transient stopped early"
  quit 1
end

* the first 10 ns are skipped, because the uic start steps vtank onto the follower gate in one
* time step, which no tank bias can do
meas tran itankmax max i(vtankpin) from=10n to=3u
meas tran itankmin min i(vtankpin) from=10n to=3u
let vtank_peak_na = 1e9*max(abs(itankmax), abs(itankmin))
print vtank_peak_na

wrdata startup.dat v(icp) v(vdd) v(tank) v(ref) v(div) v(vctrlp) v(vctrln) v(hold) i(vmp) i(vmn)
+ v(xcore.xout.oa) v(xcore.xout.ob) v(xcore.xout.ox) v(xcore.xout.oy)
+ v(xcore.xout.gr)
.endc
.end
