.subckt cmfb vdd vss en vctrlp vctrln vtank icm vbp vbrp vsink

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xoffi integ enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoffs vsink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed bias, 10 uA from the bias block
Xbn icm icm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcs vcp icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcq vcn vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* followers
XfP vdd vctrlp followp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XfN vdd vctrln follown vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XfT vdd vtank tankref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XsP followp icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsN follown icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XsT tankref icm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode sense
XrP followp sense vss sky130_fd_pr__res_high_po w=0.35 l=330
XrN follown sense vss sky130_fd_pr__res_high_po w=0.35 l=330
XcP followp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XcN follown sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input pair
Xa1 f1 tankref sa vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xa2 f2 sense sb vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xt1 sa icm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xt2 sb icm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr1 sa sb vss sky130_fd_pr__res_high_po w=0.35 l=130
Xca sa sa sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb sb sb sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folded cascode
Xf1 f1 vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xf2 f2 vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xc1 m1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xc2 integ vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xm1c m1 vcn mc1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xm2c integ vcn mc2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xm1 mc1 m1 rm1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xm2 mc2 m1 rm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xrm1 rm1 vss vss sky130_fd_pr__res_high_po w=0.35 l=11
Xrm2 rm2 vss vss sky130_fd_pr__res_high_po w=0.35 l=11

* integrator
XrZ integ integcap vss sky130_fd_pr__res_high_po w=0.35 l=172
XcZ integcap vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* sink gate
Xff vsink vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=82.9 ps=82.9
Xfx vsink vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsk vsink integ rsk vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xrsk rsk vss vss sky130_fd_pr__res_high_po w=0.35 l=5.5
Xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cmfb
