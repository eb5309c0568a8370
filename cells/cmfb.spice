.subckt cmfb vdd vss en vctrlp vctrln vtank icm vbp vbrp vsink

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for the static enable
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter for the static enable
Xoffi integ enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its leakage at 125 C stays far below the amplifier current
Xoffs vsink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off while en is low

* fixed bias, 10 uA from the bias block at every setting
Xbn icm icm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the tails and follower sinks
Xvs vcp icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the pmos cascode diode
Xvp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low aspect leaves the fold sources 0.2 V or more
Xvq vcn vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the nmos cascode diode
Xvn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter aspect keeps the mirror under the cascode saturated

* followers
XfP vdd vctrlp followp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, so it still follows with its gate at 0.6 V and a 1.62 V supply
XfN vdd vctrln follown vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XfP
XfT vdd vtank tankref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XfP and XfN
XsP followp icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, fixed
XsN follown icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XsP
XsT tankref icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XsP

* common-mode sense
XrP followp sense vss sky130_fd_pr__res_high_po w=0.35 l=330 $ 300 kohm, 0.7 uA at 0.4 V differential against 5 uA of follower bias
XrN follown sense vss sky130_fd_pr__res_high_po w=0.35 l=330 $ same as XrP
XcP followp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ cancels the pole of the resistors with the pair gate
XcN follown sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same as XcP

* input pair, degenerated between two tails
Xa1 f1 tankref sa vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ native, so its sources stay above the tails at ss, -40 C and vtank 0.8 V
Xa2 f2 sense sb vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as Xa1
Xt1 sa icm ts vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, long for a small tail mismatch
Xt2 sb icm ts vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xt1
Xr1 sa sb vss sky130_fd_pr__res_high_po w=0.35 l=130 $ 120 kohm sets 15 uS, which with the zero resistor sets the crossover
* The clamps let the pair steer its whole tail once the error passes about 0.4 V, so the
* integrator slews at the tail current however strong the degeneration is.
Xca sa sa sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only carries current during a large error
Xcb sb sb sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xca

* folded cascode
Xf1 f1 vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA, twice the tail half, long for matching
Xf2 f2 vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as Xf1
Xc1 m1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, so the fold nodes stay near vdd
Xc2 integ vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as Xc1
Xm1c m1 vcn mc1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode for the dc gain that a held pump needs
Xm2c integ vcn mc2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as Xm1c
Xm1 mc1 m1 rm1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ near the current density of Xsk at rest, so integ rests in the middle of its range
Xm2 mc2 m1 rm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as Xm1
Xrm1 rm1 vss vss sky130_fd_pr__res_high_po w=0.35 l=11 $ 10 kohm, the same drop as Xrsk
Xrm2 rm2 vss vss sky130_fd_pr__res_high_po w=0.35 l=11 $ same as Xrm1

* integrator, zero near 0.7 MHz
XrZ integ integcap vss sky130_fd_pr__res_high_po w=0.35 l=238 $ 220 kohm, with the 15 uS pair sets a 1.7 to 3.4 MHz crossover
XcZ integcap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps the windup during a slewed approach short

* sink gate: the bias feeds the diode forward, the amplifier trims it with a fixed steal
Xff vsink vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ half a source unit, the nominal diode current at every setting
Xfx vsink vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA that Xsk takes back at rest
Xsk vsink integ rsk vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA at rest and up to 40 uA, short gate for a fast integ node
Xrsk rsk vss vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ 5 kohm holds the trim gain near 1.7 mS at every setting
Xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a sink unit (1:16 per side). Its pole with the 1.3 pF of sink gates tracks the setting
* start-up assist. Two comparators watch the sensed common mode against thresholds about
* 90 mV either side of the tank. While it is low, the source gate is pulled down and the
* sinks are held off; while it is high, current is pushed into the sink diode. Either way
* the tails are switched off and the integrator is held at its resting level, so the loop
* takes over without a wound-up integrator. Nothing is added on the outputs.
XfR vdd vtank tankrep vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own follower, so the threshold currents leave tankref alone
XsR tankrep icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA like the other followers
XhiI thi vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1.5 uA through the upper threshold resistor
XrHi thi tankrep vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kohm, 75 mV at the follower, 90 mV at the outputs
XrLo tankrep tlo vss sky130_fd_pr__res_high_po w=0.35 l=54 $ same as XrHi
XcHi thi tankrep sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the threshold while icm is kicked
XcLo tankrep tlo sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ same as XcHi
Xcicm icm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ bypass against the tail switch kick
XloI tlo icm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1.5 uA through the lower threshold resistor

XlA lod sense lt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, same input range as the main pair
XlB lout tlo lt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XlA
XlT lt icm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA, decides within about 20 ns
XlL lod lod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small mirror load, only speed matters
XlM lout lod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XlL
XhA hout sense ht vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XlA
XhB hod thi ht vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XlA
XhT ht icm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ same as XlT
XhL hod hod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XlL
XhM hout hod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XlL

Xlo lout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the assist off while en is low
Xho hout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as Xlo
Xi1p low lout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xi1n low lout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
* hout cannot fall below the pair's common source, which follows the sensed common mode and
* stays near 0.95 V at ff, 1.62 V with the outputs at the supply. A pmos stage with a current
* load reads it against vdd instead of against an inverter threshold.
Xi2p high hout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on once hout falls a threshold below vdd
Xi2n high icm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA load
Xhl high enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the flag low while en is low, when icm and its load are off
Xi3p highb high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xi3n highb high vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
Xo1p norx low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate
Xo2p idle high norx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate
Xo1n idle low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor gate
Xo2n idle high vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor gate
Xi4p busy idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xi4n busy idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

Xpu vbp low pu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch of the source boost
Xrpu pu vss vss sky130_fd_pr__res_high_po w=0.35 l=17 $ 16 kohm, about 40 uA more through the source diode. A resistor, so no bias gate is kicked
Xso vsink low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks off while low
Xpd pdn highb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch of the sink boost
Xrpd pdn vsink vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 11 kohm, about 90 uA more into the sink diode

Xts ts idle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tails during the assist, a few mV at 10 uA. In the source, so icm is not kicked
Xrs rest vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the resting current of Xsk
Xrd rest rest rrd vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice Xsk, its gate is the resting integrator level
Xrrd rrd vss vss sky130_fd_pr__res_high_po w=0.7 l=5.5 $ half of Xrsk
Xhn integcap busy rest vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the integrator during the assist
Xhp integcap idle rest vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Xhn
.ends cmfb
