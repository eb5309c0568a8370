doocp common-mode recovery from outputs at a rail with the integrator at a rail

.param vdd=1.8 vtank=0.9 icp_ua=700
.param high_outputs=0 high_integrator=0

.include cells/core.spice

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* pump idle, chopper parked
vup upx 0 0
vupb upbx 0 {vdd}
vdn dnx 0 0
vdnb dnbx 0 {vdd}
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

.options rshunt=1e12

* A recovery bench, so the start is forced: .ic holds the outputs, the filter nodes and
* the integrator at a rail while the operating point is solved, and lets go at time zero.
* gmin stepping stays on, because the held outputs keep the varactors in range, and the
* transient fallback of the operating point would drop the .ic values.
.ic v(vctrlp)={high_outputs*vdd} v(vctrln)={high_outputs*vdd}
+ v(xlf.zp)={high_outputs*vdd} v(xlf.zn)={high_outputs*vdd}
+ v(xcore.xcmfb.integ)={high_integrator*vdd} v(xcore.xcmfb.integcap)={high_integrator*vdd}

.save v(vctrlp) v(vctrln) v(tank)

.control
set wr_vecnames
set wr_singlescale

* outputs low or high, integrator at the low or the high rail
let start = 0
while start < 4
  let outputs_high = floor(start/2)
  let integrator_high = start - 2*outputs_high
  alterparam high_outputs = $&outputs_high
  alterparam high_integrator = $&integrator_high
  if start = 0
    set file = recover_zero_low.dat
  end
  if start = 1
    set file = recover_zero_high.dat
  end
  if start = 2
    set file = recover_vdd_low.dat
  end
  if start = 3
    set file = recover_vdd_high.dat
  end
  reset
  tran 1n 1.5u
  if time[length(time)-1] < 1.5u - 1p
    echo "error: transient stopped early for $file"
    quit 1
  end
  wrdata $file v(vctrlp) v(vctrln) v(tank)
  setplot const
  let start = start + 1
end
quit 0
.endc
.end
