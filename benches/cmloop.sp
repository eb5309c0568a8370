doocp common-mode loop gain with the loop filter and varactors attached
.param vdd=1.8 vtank=0.9 icp_ua=700

.include cells/core.spice

* the kit varactor can fail the operating point. 1 Tohm from every node to ground cures it.
* gmin and source stepping are off because their iterates overflow the varactor's charge
* expression, which ngspice reports as errors.
.options rshunt=1e12 gminsteps=0 srcsteps=0 itl1=1000

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank vtank 0 {vtank}
Ven en 0 {vdd}
Ibias 0 ibias 10u
Vs0 s0 0 {(icp_ua==140 || icp_ua==700) ? vdd : 0}
Vs1 s1 0 {(icp_ua>=350) ? vdd : 0}

* pump idle: both tails into the dump node, chopper parked
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vchop chop 0 {vdd}
Vchopb chopb 0 0

Xlf vctrlp vctrln vss lf

Xvarp1 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarp2 vtank vctrlp vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarn1 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1
Xvarn2 vtank vctrln vss sky130_fd_pr__cap_var_lvt w=10 l=1

* The loop is broken at the follower gates of cmfb (the core's sense pins), where the load is a gate alone, so a
* series voltage injection on each side gives the loop gain exactly. vsink is not a usable
* break point because the diode inside cmfb keeps it low-impedance.
Xcore vdd vss ibias en s0 s1 bgood up upb dn dnb chop chopb vtank vctrlp vctrln sensep sensen core
Vinjp sensep vctrlp 0 ac 1
Vinjn sensen vctrln 0 ac 1

* the bias diodes, the integrator and the sink gate start near their usual levels. From
* zero the transient fallback of the operating point failed at ff, -40 C.
.nodeset v(vctrlp)={vtank} v(vctrln)={vtank} v(sensep)={vtank} v(sensen)={vtank}
+ v(ibias)=0.75 v(xcore.icm)=0.75 v(xcore.xcmfb.integ)=0.7 v(xcore.xcmfb.integcap)=0.7
+ v(xcore.vsink)=0.7

* The outputs are held through 1 Mohm, so the operating point is solved once and the iterates
* of a free output cannot overflow the varactor's charge expression. Near the crossover each
* output's 220 pF is below 300 ohm, and the holding current stays in the nA range because
* the loop keeps the common mode at vtank.
rpinp vctrlp pinp 1meg
rpinn vctrln pinn 1meg
vpinp pinp 0 {vtank}
vpinn pinn 0 {vtank}

.control
set num_threads=1

* Newton from rough nodesets fails at some corners, mostly in the varactor's inner node, and a
* pseudo-transient alone ends away from DC. The node voltages at the end of a pseudo-transient
* become the nodesets of a copy of this deck (newton.sp), from which Newton alone finds the DC
* solution. Where either step fails, both are repeated with a longer pseudo-transient. Newton
* swung the outputs by 0.25 mV, inside the voltage tolerance but 0.25 nA in the currents of the
* 1 Mohm holds, so it runs with an abstol of 1 nA, which matches the 1 mV voltage tolerance. The
* pseudo-transient keeps the default.
set state = 0
foreach schedule 2u 10u 20u
  if $state = 0
    option abstol=1e-12
    optran 0 0 0 10n $schedule 0
    op
    if v(vdd) > 1
      wrnodev state.ic
      shell sed -n -e "s/^.ic/.nodeset/w state.inc" state.ic
      shell sed -n -e "/^.control/,/^.endc/d" -e "s/^[.]end$/.include state.inc/" -e "w newton.sp" run.sp
      destroy all
      remcirc
      source newton.sp
      option abstol=1e-9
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
ac dec 50 1k 1g

let gain = -(v(vctrlp)+v(vctrln))/(v(sensep)+v(sensen))
let mag = db(gain)
let phase = 180/pi*cph(gain)
let fc = -1
let phase_fc = 1000
meas ac fc when mag=0 fall=1
meas ac phase_fc find phase at=fc

if mag[0] < 0
  echo "error: loop gain below 0 dB at 1 kHz"
  quit 1
end
if fc <= 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
if phase_fc > 999
  echo "error: no phase at the crossover"
  quit 1
end

let pm_deg = 180 + phase_fc
let crossover_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"

* crossover band of the common-mode loop
if crossover_mhz < 0.3
  echo "error: crossover below 0.3 MHz"
  quit 1
end
if crossover_mhz > 8
  echo "error: crossover above 8 MHz"
  quit 1
end
quit 0
.endc
.end
