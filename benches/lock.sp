doocp closed-loop lock from a VCO frequency error, divide by 16
.param icp_ua=700 vtank=0.9 ferr_pct=5 vdd=1.8
* the release comes 1.06 to 1.08 us after the start, and the run must last 3.5 us after it
.param stop=4.67u
.csparam stop={stop}

.include rtl/ctrl_cosim.spice
.include cells/core.spice
.include cells/doocp.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000

xdut vdd vss ref div vtank ibias en sel0 sel1 vctrlp vctrln doocp

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank vtank 0 {vtank}
Ibias 0 ibias 10u
Vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
Vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}

* en is high through the operating point, so the analog blocks start at their own DC solution.
* It falls at once to reset ctrl, because d_cosim holds its outputs low until then, and rises at
* 20 ns. That keeps the release on the reference cycle of the power-up start (1.0626 us at tt),
* so the PFD meets the divider in the same phase. en is driven through 1 kohm, because an ideal
* edge onto the start-up assist stopped the run with timestep too small.
Ven enx 0 pwl(0 {vdd} 0.1n 0 20n 0 20.1n {vdd})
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

.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(xdut.xlf.zp)={vtank} v(xdut.xlf.zn)={vtank}

* d_cosim keeps its outputs low until it is first stepped, which leaves the PFD and its chopping
* toggle without a DC solution. The buffered logic outputs are therefore held at their reset
* levels through the operating point. In the run, hold is low until ctrl has been reset (1.6 ns),
* as it was in the power-up start, and measure.lock ignores that pulse.
.ic v(xdut.hold)={vdd} v(xdut.s0)={vdd} v(xdut.s1)={vdd}

.save v(ref) v(div) v(xdut.hold) v(vdd) v(vtank) v(vctrlp) v(vctrln)

.control
set num_threads=1
set stoptime = "$&stop"

* operating point
* Newton from the nodesets above fails in the varactor's inner node. As in the idd bench, it
* starts from the last state of a 10 us pseudo-transient with the supplies ramped over 2 us,
* and both steps are repeated with 20 us where either fails. Both run on a copy of the deck
* (dc.sp) whose logic outputs are tied to their reset levels, because one ngspice process
* cannot start a d_cosim simulation twice. The lock circuit is then sourced once, with every
* node voltage of the DC solution as a nodeset.
shell sed -n -e "/^.control/,/^.endc/d" -e "/^ain /d" -e "/^acore /d" -e "s/^aout .*/vholdop hold_i vdd 0\\nvs0op s0_i vdd 0\\nvs1op s1_i vdd 0/" -e "w dc.sp" run.sp
set state = 0
foreach schedule 10u 20u
  if $state = 0
    destroy all
    remcirc
    source dc.sp
    optran 0 0 0 10n $schedule 2u
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" dc.sp
      destroy all
      remcirc
      source newton.sp
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        set state = 1
        wrnodev state.ic
        shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      end
    end
  end
end
if $state = 0
  echo "error: no operating point"
  quit 1
end
shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include state.inc/" -e "w lock_dc.sp" run.sp
destroy all
remcirc
source lock_dc.sp

* lock
* ngspice cuts trtol to 1 because of the XSPICE devices. 3 takes about 30 % of the time points
* off the clock, pump and chopper edges. A 500 ps maximum step stopped the run at ss_cold 143 ns
* in, when the assist started after en.
set xtrtol=3
set wr_vecnames
set wr_singlescale
tran 10p $stoptime 0 200p
set finished = 0
if time[length(time)-1] > $stoptime - 1p
  set finished = 1
end
if $finished = 0
  echo "error: transient stopped early"
  quit 1
end

let vd = v(vctrlp) - v(vctrln)
let cm = (v(vctrlp) + v(vctrln))/2
if abs(cm[0] - v(vtank)[0]) > 50m
  echo "error: the outputs do not start at the DC solution"
  quit 1
end

* final window, the last 50 cycles that measure.lock averages
let window = $stoptime - 500n
let first_end = window + 10n
let last_start = $stoptime - 10n
let from = $stoptime - 100n
let vd_final_v = 1e99
let cm_first = 1e99
let cm_last = 1e99
let vd_first = 1e99
let vd_last = 1e99
meas tran vd_final_v avg vd from=$&from to=$stoptime
meas tran cm_first avg cm from=$&window to=$&first_end
meas tran cm_last avg cm from=$&last_start to=$stoptime
meas tran vd_first avg vd from=$&window to=$&first_end
meas tran vd_last avg vd from=$&last_start to=$stoptime
if vd_final_v >= 1e99 or cm_first >= 1e99 or cm_last >= 1e99 or vd_first >= 1e99 or vd_last >= 1e99
  echo "error: a final control measure failed"
  quit 1
end
let cm_drift_mv = 1e3*(cm_last - cm_first)
let vd_drift_mv = 1e3*(vd_last - vd_first)
print cm_drift_mv vd_drift_mv
if abs(cm_drift_mv) > 1 or abs(vd_drift_mv) > 1
  echo "error: the outputs still move across the final window"
  quit 1
end
echo "vd_final_v = $&vd_final_v"

wrdata lock.dat v(ref) v(div) v(xdut.hold) v(vdd)
quit 0
.endc
.end
