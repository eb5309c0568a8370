doocp pump current, common mode and output resistance over the swing

.param vdd=1.8 vtank=0.9 icp_ua=700
.param up=0 down=0 level=0

.include cells/core.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge expression.
* With the default reltol the pin currents scattered by 5 uA from one level to the next. A
* reltol of 1e-6 made the pseudo-transient operating point fail with the new common-mode loop.
.options rshunt=1e12 gminsteps=0 srcsteps=0 reltol=1e-4 itl1=1000

* supplies and bias
vdd vdd 0 {vdd}
vtank tank 0 {vtank}
ib 0 ibias 10u
ven en 0 {vdd}
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}
vicp icp 0 {icp_ua}
ricp icp 0 1meg

* pump held, chopper parked. The control sources are piecewise linear, so that a transient
* can ramp each of them from one point to the next.
vup upx 0 pwl(0 {up*vdd} 10n {up*vdd} 30n {up*vdd})
vupb upbx 0 pwl(0 {(1-up)*vdd} 10n {(1-up)*vdd} 30n {(1-up)*vdd})
vdn dnx 0 pwl(0 {down*vdd} 10n {down*vdd} 30n {down*vdd})
vdnb dnbx 0 pwl(0 {(1-down)*vdd} 10n {(1-down)*vdd} 30n {(1-down)*vdd})
vch chopx 0 {vdd}
vchb chopbx 0 0
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
rch chopx chop 50
rchb chopbx chopb 50

* the core's own output current is read between its pins and the outputs
xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank corep coren corep coren core
vpinp corep vctrlp 0
vpinn coren vctrln 0
xlf vctrlp vctrln 0 lf

* varactor pair on each side
xvp1 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvp2 tank vctrlp 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn1 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1
xvn2 tank vctrln 0 sky130_fd_pr__cap_var_lvt w=10 l=1

* differential hold, common mode free
vlevel vctrlp vctrln pwl(0 {level} 10n {level} 60n {level}) ac 1

.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(corep)={vtank} v(coren)={vtank}
.nodeset v(xlf.zp)={vtank} v(xlf.zn)={vtank}

.control
* Newton from rough nodesets fails here, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC with net current still in the outputs. The first
* point therefore starts from a pseudo-transient, and every later point from a 250 ns
* transient out of the last one in which the changed control ramps to its new value. Newton
* alone then finds the DC solution from the node voltages at the end of either.
*
* The first node voltages become parameters (values.inc) and nodesets that name them
* (nodes.inc) of a copy of this deck without its control section (newton.sp). Every later set
* is written as alterparam lines (walk.script) and applied by a reset, which takes a third of
* the time of sourcing the copy again. ngspice reads =, { and } in a shell line itself, so sed
* writes them as hex escapes.
setplot new
set results = $curplot
let difference = vector(9)
let common = vector(9)
let conductance = vector(3)
shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include values.inc\\n.include nodes.inc/" -e "w newton.sp" run.sp

* idle at 0, -0.4 and +0.4 V, up held at +0.4, 0 and -0.4 V, down held at -0.4, 0 and +0.4 V.
* One control changes from each point to the next. The first point is at zero level, because
* the pseudo-transient ran the outputs to -143 V at ss_cold, 70 uA, -40 C from -0.4 V.
* Levels are in steps of 0.4 V, and slot is the row of each point in the results.
compose ups values 0 0 0 1 1 1 0 0 0
compose downs values 0 0 0 0 0 0 1 1 1
compose steps values 1 0 2 2 1 0 0 1 2
compose slot values 1 0 2 5 4 3 6 7 8

foreach point 0 1 2 3 4 5 6 7 8
  setplot $results
  let value = ups[$point]
  set up = "$&value"
  let value = downs[$point]
  set down = "$&value"
  let value = 0.4*(steps[$point] - 1)
  set level = "$&value"

  if $point = 0
    * The ramp of optran scales the current sources alone, by (1 - cos(pi t/T))/2, and goes on
    * past T, so every schedule ends at an odd multiple of T with ibias at full. All run at the
    * deck's reltol of 1e-4, because at 1e-3 the 6 us one overflowed the varactor at ff_hot,
    * 350 uA, -40 C, vtank 1.0 V once the core carried its extracted wire loads.
    set state = 0
    foreach schedule 6u 10u 18u
      if $state = 0
        optran 0 0 0 10n $schedule 2u
        op
        if v(vdd) > 1
          wrnodev state.ic
          shell sed -n -e "/^[.]ic/=" -e "/^[.]ic/p" state.ic | sed -n -e "N;s/\\n/ /" -e "s/ [.]ic v[(][^)]*[)] [=] /\\x3d/" -e "s/^/.param ns_/" -e "w values.inc"
          shell sed -n -e "/^[.]ic/p" -e "/^[.]ic/=" state.ic | sed -n -e "N;s/\\n/ /" -e "s/^[.]ic /.nodeset /" -e "s/ [=] [^ ]* / \\x3d \\x7bns_/" -e "s/$/\\x7d/" -e "w nodes.inc"
          destroy $curplot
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
  else
    * controls ramp from the last point, up and down over 20 ns, the level over 50 ns
    let first = $last_up*supply
    let next = $up*supply
    alter @vup[pwl] = [ 0 $&first 10n $&first 30n $&next ]
    let first = supply - first
    let next = supply - next
    alter @vupb[pwl] = [ 0 $&first 10n $&first 30n $&next ]
    let first = $last_down*supply
    let next = $down*supply
    alter @vdn[pwl] = [ 0 $&first 10n $&first 30n $&next ]
    let first = supply - first
    let next = supply - next
    alter @vdnb[pwl] = [ 0 $&first 10n $&first 30n $&next ]
    alter @vlevel[pwl] = [ 0 $last_level 10n $last_level 60n $level ]
    tran 1n 250n 0 2n
    set finished = 0
    if time[length(time)-1] > 250n - 1p
      set finished = 1
    end
    if $finished = 0
      echo "error: no transient to up $up, down $down at $level V"
      quit 1
    end
    wrnodev state.ic
    shell sed -n -e "1s/.*/*ng_script/p" -e "/^[.]ic/=" -e "/^[.]ic/p" state.ic | sed -n -e "1p" -e "1d" -e "N;s/\\n/ /" -e "s/ [.]ic v[(][^)]*[)] [=] /\\x3d/" -e "s/^/alterparam ns_/" -e "p" | sed -n -e "w walk.script"
    destroy $curplot
    source walk.script
    alterparam up=$up
    alterparam down=$down
    alterparam level=$level
    reset
    optran 1 0 0 0 10u 0
    op
  end
  set operating = $curplot
  set state = 0
  let net = i(vpinp) + i(vpinn)
  if abs(net) < 1n
    if v(vdd) > 1
      set state = 1
    end
  end
  if $state = 0
    echo "error: no operating point for up $up, down $down at $level V"
    quit 1
  end
  let icp = 1e-6*v(icp)

  * output conductance at the ends of the swing, small signal, pump idle
  if $point > 0
    if $point < 3
      ac lin 1 1 1
      set sweep = $curplot
      set state = 0
      let slope = real(i(vpinp) - i(vpinn))
      if abs(slope) > 0
        set state = 1
      end
      if $state = 0
        echo "error: no small-signal run at $level V"
        quit 1
      end
      setplot $results
      let conductance[$point] = {$sweep}.slope
      destroy $sweep
    end
  end

  setplot $results
  let index = slot[$point]
  let difference[index] = {$operating}.i(vpinp) - {$operating}.i(vpinn)
  let common[index] = 1000*(({$operating}.v(vctrlp) + {$operating}.v(vctrln))/2 - {$operating}.v(tank))
  let icp = {$operating}.icp
  let supply = {$operating}.v(vdd)
  destroy $operating
  set last_up = $up
  set last_down = $down
  set last_level = $level
end

* rows 0 to 2 idle, 3 to 5 up held, 6 to 8 down held, each at -0.4, 0 and +0.4 V.
* up current is up less idle, down current idle less down, at each level.
setplot $results
foreach index 0 1 2
  let icp_err_pct = 100*((difference[$index + 3] - difference[$index])/icp - 1)
  print icp_err_pct
  let icp_err_pct = 100*((difference[$index] - difference[$index + 6])/icp - 1)
  print icp_err_pct
  let cm_err_mv = common[$index]
  print cm_err_mv
  let cm_err_mv = common[$index + 3]
  print cm_err_mv
  let cm_err_mv = common[$index + 6]
  print cm_err_mv
end

* vctrlp at the top of the swing for rout_p, vctrln for rout_n
let rout_p_mohm = 1e-6/abs(conductance[2])
let rout_n_mohm = 1e-6/abs(conductance[1])
print rout_p_mohm rout_n_mohm
quit 0
.endc
.end
