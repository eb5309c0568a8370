.subckt cmfb vdd vss en vctrlp vctrln vtank icm vsink

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for the static enable
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter for the static enable
Xoffi integ en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its leakage at 125 C does not offset the input stage
Xoffs vsink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off while en is low

* bias from icm
Xbp icm icm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt because the standard pfet needs about 1 V of gate here
Xbm nbias icm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies icm into the nmos bias diode
Xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the follower and tail sinks

* followers
XfP vdd vctrlp followp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, so it still follows with its gate at 0.6 V and a 1.62 V supply
XfN vdd vctrln follown vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XfP
XfT vdd vtank tankref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XfP and XfN
XsP followp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ icm, 2.5 to 25 uA
XsN follown nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XsP
XsT tankref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XsP

* common-mode sense
XrP followp sense vss sky130_fd_pr__res_high_po w=0.35 l=330 $ 300 kohm, 0.7 uA at 0.4 V differential against 2.5 uA of follower bias
XrN follown sense vss sky130_fd_pr__res_high_po w=0.35 l=330 $ same as XrP
XcP followp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ cancels the pole of the resistors with the pair gate
XcN follown sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same as XcP

* input stage
Xa1 integ sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long because its drain stands up to 0.4 V away from that of Xa2
Xa2 mirror tankref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xa1
Xl2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long load for the integrator gain
Xl1 integ mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long load for the integrator gain
Xt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about icm/22, which keeps gm near 1.5 uS at 700 uA and XcZ small

* integrator, zero near 0.13 MHz
XrZ integ integcap vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 370 kohm
XcZ integcap vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, to vdd because stage 2 is a pmos

* Xk discharges XcZ while the sensed common mode stands more than a threshold above tankref,
* as it does after en rises with the outputs near vdd. The input stage alone slews XcZ at
* about 0.035 V/us. In normal operation Xk is off.
Xk integcap sense tankref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long to hold its leakage at 125 C below 1 nA

* sink gate
Xo vsink integ vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 56 uA at ss, -40 C with integ above tankref. l=0.5 keeps its gate pole with XrZ high
Xbl vsink nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ icm/4 bleed keeps Xo out of deep weak inversion at 70 uA and 125 C
Xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a sink unit (1:32 per side). Its pole with the 1.3 pF of sink gates tracks the setting
.ends cmfb
