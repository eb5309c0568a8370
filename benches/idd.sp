doocp supply current at zero phase error

.param vdd=1.8 vtank=0.9 icp_ua=700
.param period=10n settle=60 measured=20 stop={(settle + measured + 2)*period}
.param logic_start=0.95u logic_stop=1.05u
.csparam period={period}
.csparam settle={settle}
.csparam measured={measured}
.csparam stop={stop}
.csparam logic_start={logic_start}
.csparam logic_stop={logic_stop}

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
ven en 0 {vdd}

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

* the logic alone, clocked from its reset through its 98-cycle sequence. It is not placed in this
* circuit. The control section simulates it on its own to find the logic's nodesets.
.subckt ctrlbench ground
vsupply supply ground {vdd}
vclock clocksrc ground pulse(0 {vdd} 1n 100p 100p 4.9n {period})
rclock clocksrc clock 50
ven en ground pwl(0 {vdd} 2n {vdd} 2.1n 0 3.1n 0 3.2n {vdd})
vsel0 sel0 ground {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vsel1 sel1 ground {(icp_ua>=350) ? vdd : 0}
xctrl supply ground clock en supply sel0 sel1 hold s0 s1 ctrl
.ends ctrlbench

.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(xdut.xlf.zp)={vtank} v(xdut.xlf.zn)={vtank}
.save v(xdut.hold) i(vdd) v(vdd) v(vctrlp) v(vctrln)

.control
* logic state one cycle before the release
* The sequence took a third of the run when the macro ran it. The logic alone is written with the
* inner nodes of its cells, which wrnodev leaves out because their names hold a #. The row a
* quarter period before the edge that releases the PFD becomes the logic's nodesets. nutmeg
* strips braces and backslashes and closes up spaces around = in these lines, so none are used.
shell sh -c "sed -n -e '1,/^.include cells.spice/p' -e '/^.param /p' -e '/^.csparam /p' -e '/^.subckt ctrl /,/^.ends/p' -e '/^.subckt ctrlbench /,/^.ends/p' run.sp > logic.sp"
echo "xbench 0 ctrlbench" >> logic.sp
echo ".end" >> logic.sp
source logic.sp
set wr_vecnames
set wr_singlescale
tran 20p $&logic_stop $&logic_start 1n
wrdata logic.dat all
let half = v(xbench.supply)[0]/2
let logic_release = -1
meas tran logic_release when v(xbench.hold)=$&half fall=1
if logic_release < 0
  echo "error: the logic alone is never released"
  quit 1
end
let snapshot = 1n + period*floor((logic_release - 1n)/period) - period/4
if snapshot < logic_start
  echo "error: the logic alone is released before its written rows"
  quit 1
end
let before = time lt snapshot
let row = 2 + mean(before)*length(before)
shell sh -c "sed -n 1p logic.dat | xargs -n 1 > names.txt"
shell sh -c "awk -v row=$&row 'NR == row' logic.dat | xargs -n 1 > values.txt"
shell sh -c "paste -d ' ' names.txt values.txt | sed -n -e /branch/d -e '/^xbench.xctrl./s/ /)=/p' | sed -e 's/^xbench.xctrl./.nodeset v(xdut.xctrl./' > logic.inc"
shell rm logic.dat names.txt values.txt
destroy all
remcirc

* operating point
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The node
* voltages at the end of a 10 us pseudo-transient, with ibias ramped over 2 us, become the
* nodesets of a copy of this deck (newton.sp), from which Newton alone finds the DC solution.
* The logic's nodesets replace those of the pseudo-transient, so the PFD is released at the
* first ref edge. Where either step fails, both are repeated with an 18 us pseudo-transient,
* because the ramp keeps swinging after 2 us and leaves ibias at full only at odd multiples.
set state = 0
foreach schedule 10u 18u
  if $state = 0
    optran 0 0 0 10n $schedule 2u
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sh -c "sed -n -e '/xdut.xctrl./d' -e 's/^.ic/.nodeset/p' state.ic | cat - logic.inc > state.inc"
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
let half = v(vdd)/2
if v(xdut.hold) < half
  echo "error: the PFD is released at the operating point"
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

* the release comes with the first ref edge, and the PFD then stays released
let half = v(vdd)[0]/2
let release = -1
let hold_peak = -1
meas tran release when v(xdut.hold)=$&half fall=1
meas tran hold_peak max v(xdut.hold) from=$&release to=$&stop
if release < 0 or release > 1n + period/2 or hold_peak < 0 or hold_peak > half
  echo "error: the PFD is not released at the first ref edge"
  quit 1
end

* window of whole reference cycles, each from a quarter period ahead of its ref edge. It starts
* 60 cycles after the release, because the release itself moves the common mode by about 4 mV
* over 0.8 us. The window then moves it about 0.5 mV, and 1.4 mV 30 cycles after the release.
let start = 1n + period*(ceil((release - 1n)/period) + settle) - period/4
let finish = start + measured*period
let middle = start + measured*period/2
if finish > stop
  echo "error: the run ends before the averaging window"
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
