doocp core at DC: common-mode offset, pump current and up-to-down tail matching

.param vdd=1.8 vtank=0.9 icp_ua=700 level=0
.param up=0 down=0

.include cells/core.spice

* gmin and source stepping are off, as in the benches with varactors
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

* pump held, chopper parked. The pulse sources are piecewise linear, so that a transient can
* ramp them from one setting to the next.
vup upx 0 pwl(0 {up*vdd} 1 {up*vdd})
vupb upbx 0 pwl(0 {(1-up)*vdd} 1 {(1-up)*vdd})
vdn dnx 0 pwl(0 {down*vdd} 1 {down*vdd})
vdnb dnbx 0 pwl(0 {(1-down)*vdd} 1 {(1-down)*vdd})
vch chopx 0 {vdd}
vchb chopbx 0 0
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
rch chopx chop 50
rchb chopbx chopb 50

* output current read between the core's pins and the outputs
xcore vdd 0 ibias en s0 s1 bgood up upb dn dnb chop chopb tank corep coren corep coren core
vpinp corep vctrlp 0
vpinn coren vctrln 0

* the filter gives the pseudo-transient its output capacitance. The varactors carry no DC
* current and are left out, because their charge expression overflowed in Newton from the
* idle solution.
xlf vctrlp vctrln 0 lf

* differential level held, common mode free
vlevel vctrlp vctrln {level}

.nodeset v(vctrlp)={vtank+level/2} v(vctrln)={vtank-level/2} v(corep)={vtank+level/2} v(coren)={vtank-level/2}
.nodeset v(xlf.zp)={vtank+level/2} v(xlf.zn)={vtank-level/2}

.control
* The node voltages at the end of a pseudo-transient become the nodesets of a copy of this
* deck (newton.sp), from which Newton alone finds the DC solution, with longer schedules where
* either step fails. The ramp of optran scales the current sources alone and goes on past its
* end, so every schedule ends at an odd multiple of it with ibias at full.
setplot new
set results = $curplot
let difference = vector(3)
let common = vector(3)
let icp = 0
set state = 0
foreach schedule 6u 10u 18u
  if $state = 0
    if $schedule < 8u
      option reltol=1e-3
    else
      option reltol=1e-4
    end
    optran 0 0 0 10n $schedule 2u
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" run.sp
      destroy $curplot
      remcirc
      source newton.sp
      option reltol=1e-4
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        set state = 1
      end
    end
  end
end

* idle, up held, down held. Newton does not reach the next point from the last one, so a
* 400 ns transient ramps the pulse sources from one to the next and its end state becomes
* the nodesets of a copy with the new setting. Where Newton fails from there, because the
* common-mode loop has not settled, the copy starts again from a pseudo-transient.
foreach point 0 1 2
  if $point > 0
    setplot $results
    if $point = 1
      alter @vup[pwl] = [ 0 0 10n 0 30n $&supply ]
      alter @vupb[pwl] = [ 0 $&supply 10n $&supply 30n 0 ]
      set setting = "up=1 down=0"
    else
      alter @vup[pwl] = [ 0 $&supply 10n $&supply 30n 0 ]
      alter @vupb[pwl] = [ 0 0 10n 0 30n $&supply ]
      alter @vdn[pwl] = [ 0 0 10n 0 30n $&supply ]
      alter @vdnb[pwl] = [ 0 $&supply 10n $&supply 30n 0 ]
      set setting = "up=0 down=1"
    end
    shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]param up=0 down=0$/.param $setting/" -e "w setting.sp" run.sp
    tran 1n 400n 0 4n
    set state = 0
    if time[length(time)-1] > 400n - 1p
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" setting.sp
      destroy $curplot
      remcirc
      source newton.sp
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        if abs(i(vpinp) + i(vpinn)) < 1n
          set state = 1
        end
      end
    end
    foreach schedule 6u 18u
      if $state = 0
        destroy $curplot
        remcirc
        source setting.sp
        optran 0 0 0 10n $schedule 2u
        op
        if v(vdd) > 1
          wrnodev state.ic
          shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
          shell sed -n -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" setting.sp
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
  end
  if $state = 1
    if abs(i(vpinp) + i(vpinn)) > 1n
      set state = 0
    end
  end
  if $state = 0
    echo "error: no operating point at point $point"
    quit 1
  end
  set operating = $curplot
  setplot $results
  let difference[$point] = {$operating}.i(vpinp) - {$operating}.i(vpinn)
  let common[$point] = 1000*(({$operating}.v(vctrlp) + {$operating}.v(vctrln))/2 - {$operating}.v(tank))
  let icp = 1e-6*{$operating}.v(icp)
  let supply = {$operating}.v(vdd)
  destroy $operating
end

* up current is up less idle, down current idle less down. Both tails take the unit current,
* so its error is that of their mean.
setplot $results
let up_current = difference[1] - difference[0]
let down_current = difference[0] - difference[2]
let unit_err_pct = 100*((up_current + down_current)/(2*icp) - 1)
print unit_err_pct
let tail_match_pct = 200*(up_current - down_current)/(up_current + down_current)
print tail_match_pct
let cm_offset_mv = common[0]
print cm_offset_mv
quit 0
.endc
.end
