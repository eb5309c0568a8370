doocp closed-loop lock from a VCO frequency error, divide by 16
.param icp_ua=700 vtank=0.9 ferr_pct=5 vdd=1.8

.include rtl/ctrl_cosim.spice
.include cells/core.spice
.include cells/doocp.spice

* the kit varactor fails the operating point (singular matrix at its inner node) and can stop
* the transient with timestep too small. 1 Tohm from every node to ground cures both and adds
* under 2 pA.
.options rshunt=1e12

* the outputs start from zero and are pinned while the operating point is solved, because a
* free output lets newton's first iterates overflow the varactor's charge expression
.ic v(vctrlp)=0 v(vctrln)=0 v(xdut.xlf.zp)=0 v(xdut.xlf.zn)=0

xdut vdd vss ref div vtank ibias en sel0 sel1 vctrlp vctrln doocp

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank vtank 0 {vtank}
Ibias 0 ibias 10u
Vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
Vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}

* en rises after the operating point so that ctrl starts from its reset state. It is driven
* through 1 kohm, because an ideal edge onto the start-up assist stopped the run at 105 ns with
* timestep too small.
Ven enx 0 pwl(0 0 20n 0 20.1n {vdd})
Ren enx en 1k

* reference
Vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refsrc ref 50

* varactor load
Xvarp1 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarp2 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarn1 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarn2 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1

* vco, 400 MHz/V on the differential control
avco %vd(vctrlp vctrln) vcoout vco
.model vco d_osc(cntl_array=[-2 2] freq_array=[{1.6e9*(1+ferr_pct/100)-0.8e9} {1.6e9*(1+ferr_pct/100)+0.8e9}]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)

* divide by 16 and bridge back to the pin
adiv vcoout divout divider
.model divider d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10p fall_delay=10p)
abridge [divout] [divsrc] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
Rdiv divsrc div 50

.save v(ref) v(div) v(xdut.hold) v(vdd) v(vctrlp) v(vctrln)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* a 1 ns maximum step ran into the start-up of the common-mode assist with too long a step
* and stopped with timestep too small at ss_cold and ff_hot
tran 10p 4.6u 0 200p
if time[length(time)-1] < 4.6u - 1p
  echo "error: transient stopped early"
  quit 1
end

let vd = v(vctrlp) - v(vctrln)
let vd_final_v = 1e99
meas tran vd_final_v avg vd from=4.5u to=4.6u
if vd_final_v >= 1e99
  echo "error: final control measure failed"
  quit 1
end
echo "vd_final_v = $&vd_final_v"

wrdata lock.dat v(ref) v(div) v(xdut.hold) v(vdd)
quit 0
.endc
.end
