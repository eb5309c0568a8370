.subckt bias vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm

* enable
Xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter for a static select
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for a static select
Xs0n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter for a static select
Xs0p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for a static select
Xs1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter for a static select
Xs1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for a static select

* 10 uA input, cascoded so that its drain sits where the stage-one copies sit
Xinc ibias vcas m0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, wide so that its own drop is small
Xin m0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit, long for mirror accuracy
Xinoff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the input current while disabled

* cascode gate, one overdrive above the reference unit
Xcasp vcas vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the fixed regulator bias
Xcasd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter aspect puts vcas one overdrive above a unit's gate
Xcasoff vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the cascode gate while disabled

* stage of 1 or 2 (sel0). The switched copy is turned off at its gate, because a series
* switch leaked into p1 at 125 C.
Xg1n g1b s0 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass gate, static select
Xg1p g1b s0b ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass gate, static select
Xg1off g1b s0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the unused copy's gate at vss
X1a m1a ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference unit, 10 uA
X1b m1b g1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference unit, 10 uA
X1ac p1 vcas m1a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the input cascode
X1bc p1 vcas m1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the input cascode
X1d p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ low-vt pmos keeps the stage-one drains out of triode at ss, -40 C
X1off p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gate while disabled

* stage of 1 or 5 (sel1), two copies of the unit current, the switched part off at its gate
Xg2p g2b s1b p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass gate, static select
Xg2n g2b s1 p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass gate, static select
Xg2off g2b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the unused copy's gate at vdd
X2a vbn p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ one pmos unit pair, the always-on share
X2b vbn g2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ four times the always-on branch
X3a vbnc p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ one pmos unit pair, the always-on share
X3b vbnc g2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ four times the always-on branch

* tail unit and cascode gate
Xbn tref vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=1.45 as=1.45 pd=12.58 ps=12.58 $ one tail unit at the unit current
Xbnk vbn vbnc tref vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.5 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ a seventh of the tail cascode, so tref tracks the tail drain
Xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter aspect gives vgs plus one overdrive of headroom
Xbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gate while disabled
Xbncoff vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gate while disabled

* source unit gate
X4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ copies the unit current into the pmos diode
X4d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=26.1 as=26.1 pd=182.6 ps=182.6 $ one source unit
X4off vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gate while disabled

* fixed regulator bias
X5 vbrp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference unit, 10 uA
X5d vbrp vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulator tail unit, 10 uA
X5off vbrp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror gate while disabled

* fold and sink drain references
X6 vrefp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference unit, 10 uA
Xr6 vdd vrefp vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm, 0.2 V below vdd
X7 vrefn vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulator bias unit, 10 uA into the reference resistor
Xr7 vrefn vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm, 0.25 V
Xc6 vrefp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass against supply and substrate noise
Xc7 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass against supply and substrate noise

* common-mode amplifier bias, fixed
Xcm icm vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the amplifier's own diode, at every setting

* bias good
X10 bgn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA against about 1 uA of pull-up
X10p bgn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long weak pull-up, about 1 uA against the 10 uA copy
X11n bgm bgn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter, squares up the flag
X11p bgm bgn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, squares up the flag
X12n bgk bgm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter, squares up the flag
X12p bgk bgm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, squares up the flag
X13n bgood bgk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum inverter, squares up the flag
X13p bgood bgk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, squares up the flag
.ends bias
