doocp supply current at zero phase error

.param vdd=1.8 vtank=0.9 icp_ua=700
.param period=10n settle=90 measured=20 stop=2.15u
.csparam period={period}
.csparam settle={settle}
.csparam measured={measured}
.csparam stop={stop}

.include build/ctrl.spice
.include cells/core.spice
.include cells/doocp.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000

vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
vsel0 sel0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 0 {(icp_ua>=350) ? vdd : 0}

* en is high through the operating point, so the analog blocks start at their own DC
* solution, and then low for 1 ns to reset ctrl. With en low at the operating point the
* outputs started near vdd and were still there 1 us later.
ven en 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 3.1n 0 3.2n {vdd})

* ref and div in phase
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
vdiv divsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
rref refsrc ref 50
rdiv divsrc div 50

xdut vdd 0 ref div tank ibias en sel0 sel1 vctrlp vctrln doocp
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(xdut.xlf.zp)={vtank} v(xdut.xlf.zn)={vtank}
.save v(xdut.hold) i(vdd) v(vdd) v(vctrlp) v(vctrln)

.control
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The node
* voltages at the end of a 10 us pseudo-transient, with the supplies ramped over 2 us, become
* the nodesets of a copy of this deck (newton.sp), from which Newton alone finds the DC solution.
* Where either step fails, both are repeated with a 20 us pseudo-transient.
set state = 0
foreach schedule 10u 20u
  if $state = 0
    optran 0 0 0 10n $schedule 2u
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" run.sp
      destroy all
      remcirc
      source newton.sp
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        set state = 1
      end
    end
  end
end
if $state = 0
  echo "error: no operating point"
  quit 1
end
set wr_vecnames
set wr_singlescale
tran 20p $&stop 0 1n
wrdata idd.dat i(vdd) v(vctrlp) v(vctrln) v(xdut.hold)
set finished = 0
if time[length(time)-1] > stop - 1p
  set finished = 1
end
if $finished = 0
  echo "error: transient stopped early"
  quit 1
end

let half = v(vdd)[0]/2

* window of whole reference cycles, each from a quarter period ahead of its ref edge. It starts
* 90 cycles after the release, because the release itself moves the common mode, which still
* crept 1.36 mV across a window 30 cycles after it, even from a DC start.
let release = -1
meas tran release when v(xdut.hold)=$&half fall=last
if release < 0
  echo "error: the PFD is never released"
  quit 1
end
let start = 1n + period*(ceil((release - 1n)/period) + settle) - period/4
let finish = start + measured*period
let middle = start + measured*period/2
if finish > stop
  echo "error: the PFD is released too late for the averaging window"
  quit 1
end

let cm = (v(vctrlp) + v(vctrln))/2
let isupply = 1
let ifirst = 1
let isecond = 1
let cm_start = -1
let cm_finish = -1
meas tran isupply avg i(vdd) from=$&start to=$&finish
meas tran ifirst avg i(vdd) from=$&start to=$&middle
meas tran isecond avg i(vdd) from=$&middle to=$&finish
meas tran cm_start find cm at=$&start
meas tran cm_finish find cm at=$&finish
if isupply > 0 or ifirst > 0 or isecond > 0 or cm_start < 0 or cm_finish < 0
  echo "error: a measure failed"
  quit 1
end

let idd_ma = -1e3*isupply
let idd_change_ma = 1e3*(ifirst - isecond)
let cm_drift_mv = 1e3*(cm_finish - cm_start)
let release_us = 1e6*release
print release_us idd_change_ma cm_drift_mv
if abs(cm_drift_mv) > 1
  echo "error: the common mode moves more than 1 mV across the window"
  quit 1
end
print idd_ma
quit 0
.endc
.end
