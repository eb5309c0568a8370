doocp loop gain of the five regulating amplifiers of the output stage

.param vdd=1.8 vtank=0.9 icp_ua=700
.param level=0 phase=1

* The loops are broken between each regulator and its hand-over switches, which lie inside
* the output stage, so the bench wires the blocks of the core itself and needs their
* schematic netlists. The wiring follows the core and out cells.
.include cells/bias.spice
.include cells/sw.spice
.include cells/out.spice
.include cells/cmfb.spice

* the kit varactor can fail the operating point, and 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge.
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vtank vtank 0 {vtank}
ven en 0 {vdd}
ib 0 ibias 10u
vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* pump idle, chopper parked in one phase
vup upx 0 0
vupb upbx 0 {vdd}
vdn dnx 0 0
vdnb dnbx 0 {vdd}
vchop chopx 0 {phase==1 ? vdd : 0}
vchopb chopbx 0 {phase==1 ? 0 : vdd}
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
rchop chopy chop 50
rchopb chopby chopb 50

* zero at every operating point, a change of chopping phase in the transient between them. The
* phase sources stay constant, because a piecewise-linear source in their place made the
* pseudo-transient fail at ff_hot, 700 uA, -40 C.
vturn chopx chopy pwl(0 0 10n 0)
vturnb chopbx chopby pwl(0 0 10n 0)

* core blocks
xbias vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm bias
xsw vdd vss up upb dn dnb fp fn dump vbn vbnc sw
xstage vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vbrp da db dx dy sa sb sx sy sr stage
xcmfb vdd vss en vctrlp vctrln vtank icm vbp vbrp vsink cmfb
cwfp fp vss 40f
cwfn fn vss 40f
cwdump dump vss 40f
cwsink vsink vss 50f
cwbias vbn vss 50f

* regulators, each output reaching its switches through a break
xra vdd vss da vrefp ra ibias regp
xrb vdd vss db vrefp rb ibias regp
xrx vdd vss dx vrefn rx vbrp regn
xry vdd vss dy vrefn ry vbrp regn
xrr vdd vss dump vrefp rr ibias regp
vba sa ra 0 ac 0
vbb sb rb 0 ac 0
vbx sx rx 0 ac 0
vby sy ry 0 ac 0
vbr sr rr 0 ac 0
iba 0 sa 0 ac 0
ibb 0 sb 0 ac 0
ibx 0 sx 0 ac 0
iby 0 sy 0 ac 0
ibr 0 sr 0 ac 0

* loads
xlf vctrlp vctrln vss lf
xvarp1 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
xvarp2 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
xvarn1 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1
xvarn2 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1
cwp vctrlp vss 100f
cwn vctrln vss 100f

* differential level held, common mode free
vlevel vctrlp vctrln {level}

* Newton converges from the operating levels of the regulators and drains. Without them
* ngspice falls back to a pseudo-transient, which overflows the kit varactor's charge expression.
* The levels follow the supply, which stands for the corner: the pmos cascode gates sit near
* 0.25 V at ss, 1.62 V and near 1.1 V at ff, 1.98 V.
.param sag={vdd-1.8}
.nodeset v(vctrlp)={vtank+level/2} v(vctrln)={vtank-level/2} v(xlf.zp)={vtank+level/2} v(xlf.zn)={vtank-level/2}
.nodeset v(fp)={vdd-0.22} v(fn)={vdd-0.22} v(dump)={vdd-0.22} v(da)={vdd-0.2} v(db)={vdd-0.2} v(dx)=0.26 v(dy)=0.26
.nodeset v(ra)={0.66+2.3*sag} v(sa)={0.66+2.3*sag} v(rb)={0.66+2.3*sag} v(sb)={0.66+2.3*sag} v(rr)={0.84+2.6*sag} v(sr)={0.84+2.6*sag}
.nodeset v(rx)=1.05 v(sx)=1.05 v(ry)=1.05 v(sy)=1.05
.nodeset v(vsink)=0.75
.nodeset v(xra.a)={vdd-0.6+1.05*sag} v(xra.b)={vdd-0.6+1.05*sag} v(xra.c)={0.69-0.3*sag} v(xra.m)={vdd-0.25} v(xra.pk)={vdd-0.9+0.75*sag} v(xra.t)={0.75+1.2*sag}
.nodeset v(xrb.a)={vdd-0.6+1.05*sag} v(xrb.b)={vdd-0.6+1.05*sag} v(xrb.c)={0.69-0.3*sag} v(xrb.m)={vdd-0.25} v(xrb.pk)={vdd-0.9+0.75*sag} v(xrb.t)={0.75+1.2*sag}
.nodeset v(xrr.a)={vdd-0.6+1.05*sag} v(xrr.b)={vdd-0.6+1.05*sag} v(xrr.c)={0.69-0.3*sag} v(xrr.m)={vdd-0.25} v(xrr.pk)={vdd-0.9+0.75*sag} v(xrr.t)={0.75+1.2*sag}
.nodeset v(xrx.a)={0.665-0.3*sag} v(xrx.b)={0.665-0.3*sag} v(xrx.c)={vdd-1.28+0.34*sag} v(xrx.m)=0.2 v(xrx.nk)=0.9 v(xrx.t)={vdd-0.7}
.nodeset v(xry.a)={0.665-0.3*sag} v(xry.b)={0.665-0.3*sag} v(xry.c)={vdd-1.28+0.34*sag} v(xry.m)=0.2 v(xry.nk)=0.9 v(xry.t)={vdd-0.7}

.control
set num_threads=1

* Newton from these nodesets fails at some corners, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC. The first phase starts from a 3 us pseudo-transient
* with ibias at full, and the second from a 100 ns transient out of the first phase's DC
* solution, in which the chopper changes over. Newton alone then finds the DC solution from
* the node voltages at the end of either. Where the first step fails, it is repeated over 10 us
* and 18 us with ibias ramped over 2 us. The ramp of optran scales the current sources alone,
* by (1 - cos(pi t/T))/2, and goes on past T, so every ramped schedule ends at an odd multiple
* of T. Every ac sweep solves its own operating point from the nodesets of its phase.
*
* The first node voltages become parameters (values.inc) and nodesets that name them
* (nodes.inc) of a copy of this deck without its control section (newton.sp). The second set
* is written as alterparam lines (walk.script) and applied by a reset, which takes a third of
* the time of sourcing the copy again. ngspice reads =, { and } in a shell line itself, so sed
* writes them as hex escapes.

* worst margin of each kind, kept in a plot of its own
setplot new
set results = $curplot
let pm_p_deg = 1000
let pm_n_deg = 1000
let pm_dump_deg = 1000
let crossover_p_mhz = 0
let crossover_n_mhz = 0
let crossover_dump_mhz = 0
shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include values.inc\\n.include nodes.inc/" -e "w newton.sp" run.sp

foreach chopping 1 2
  set state = 0
  if $chopping = 1
    foreach schedule 3u 10u 18u
      if $state = 0
        set ramp = 2u
        if $schedule < 5u
          set ramp = 0
        end
        optran 0 0 0 10n $schedule $ramp
        op
        if v(vdd) > 1
          let supply = v(vdd)
          set supply_value = "$&supply"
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
    alter @vturn[pwl] = [ 0 0 10n 0 11n $supply_value ]
    alter @vturnb[pwl] = [ 0 0 10n 0 11n -$supply_value ]
    tran 1n 100n 0 2n
    if time[length(time)-1] > 100n - 1p
      wrnodev state.ic
      shell sed -n -e "1s/.*/*ng_script/p" -e "/^[.]ic/=" -e "/^[.]ic/p" state.ic | sed -n -e "1p" -e "1d" -e "N;s/\\n/ /" -e "s/ [.]ic v[(][^)]*[)] [=] /\\x3d/" -e "s/^/alterparam ns_/" -e "p" | sed -n -e "w walk.script"
      destroy $curplot
      source walk.script
      alterparam phase=2
      reset
      optran 1 0 0 0 10u 0
      op
      if v(vdd) > 1
        set state = 1
      end
    end
  end
  if $state = 0
    echo "error: no operating point in phase $chopping"
    quit 1
  end
  let cm_mv = 1000*((v(vctrlp) + v(vctrln))/2 - v(vtank))
  if abs(cm_mv) > 25
    echo "error: output common mode $&cm_mv mV from vtank in phase $chopping"
    quit 1
  end
  set operating = $curplot

  * loops a and b regulate the sources, x and y the sinks, r the dump node
  let count = 0
  foreach loop a b x y r
    * Each loop is solved twice, with the series source and then with the current source,
    * which gives its return ratio whatever the impedances on either side of the break.
    alter @vb{$loop}[acmag] = 1
    ac dec 40 10k 10g
    set first = $curplot
    alter @vb{$loop}[acmag] = 0
    alter @ib{$loop}[acmag] = 1
    ac dec 40 10k 10g
    set second = $curplot
    alter @ib{$loop}[acmag] = 0

    * regulator side a, switch side b, current from a to b
    let va1 = {$first}.v(r{$loop})
    let vb1 = {$first}.v(s{$loop})
    let i1 = -{$first}.i(vb{$loop})
    let vb2 = v(s{$loop})
    let i2 = -i(vb{$loop})
    let total = -i2/vb2
    let drive = -i1 - total*va1
    let load = i1/vb1
    let gain = drive/(total - drive + load)
    let mag = db(gain)
    let phase_deg = 180/pi*cph(gain)

    if mag[0] < 0
      echo "error: loop $loop gain below 0 dB at 10 kHz in phase $chopping"
      quit 1
    end
    let fc = -1
    let phase_fc = 1000
    meas ac fc when mag=0 fall=1
    if fc <= 0
      echo "error: loop $loop gain never crosses 0 dB in phase $chopping"
      quit 1
    end
    meas ac phase_fc find phase_deg at=fc
    if phase_fc > 999
      echo "error: loop $loop has no phase at its crossover in phase $chopping"
      quit 1
    end
    let pm = 180 + phase_fc
    let dc_db = mag[0]
    let kind = floor(({$operating}.count + 0.5)/2)
    echo "loop $loop, phase $chopping: gain $&dc_db dB, crossover $&fc Hz, margin $&pm deg"

    setplot $results
    let pm = {$second}.pm
    let fc_mhz = {$second}.fc/1e6
    let kind = {$second}.kind
    if kind = 0
      if pm < pm_p_deg
        let pm_p_deg = pm
        let crossover_p_mhz = fc_mhz
      end
    end
    if kind = 1
      if pm < pm_n_deg
        let pm_n_deg = pm
        let crossover_n_mhz = fc_mhz
      end
    end
    if kind = 2
      if pm < pm_dump_deg
        let pm_dump_deg = pm
        let crossover_dump_mhz = fc_mhz
      end
    end
    destroy $first $second
    setplot $operating
    let count = count + 1
  end
  destroy $operating
end

setplot $results
echo "pm_p_deg = $&pm_p_deg"
echo "pm_n_deg = $&pm_n_deg"
echo "pm_dump_deg = $&pm_dump_deg"
echo "crossover_p_mhz = $&crossover_p_mhz"
echo "crossover_n_mhz = $&crossover_n_mhz"
echo "crossover_dump_mhz = $&crossover_dump_mhz"
quit 0
.endc
.end
