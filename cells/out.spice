.subckt regp vdd vss sense ref out vbrn
Xt t vbrn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight reference units, 80 uA, so the loop settles early in each 10 ns chopper phase
Xi1 a sense t vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ moderate inversion at 40 uA
Xi2 b ref t vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the sensing input
Xla a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low-vt loads leave room above the inputs at 1.62 V, short for a fast mirror pole
Xlb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the other load
Xma c a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half-scale output branch sets the crossover with the cascode gate
Xmb m b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirrors the reference side into the output branch
Xmk out pk m vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide cascode at low overdrive, leaves the output room up to 1.4 V at ff, 125 C
Xmc c c vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ sets the gain, short enough to keep its pole near 200 MHz
Xmo out c vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same as the other output device

* cascode gate
Xks pk vbrn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter reference unit
Xkd pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, about 0.35 V of drain-source for mb under the wide cascode
Xkc vdd pk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=10 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1 pF holds pk, which the output swing at each exchange would kick through the cascode
.ends regp

.subckt regn vdd vss sense ref out vbrp
Xt t vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ twelve bias units, 120 uA, so the loop settles early in each 10 ns chopper phase
Xi1 a sense t vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-vt input keeps the tail saturated at 1.62 V
Xi2 b ref t vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the sensing input
Xla a a vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide diodes sit low and leave the inputs room at 60 uA, ss and ff, 125 C
Xlb b b vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the other load
Xma c a vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ three-quarter output branch sets the crossover with the cascode gate
Xmo m b vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same as the other output device
Xmk out nk m vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode, the output stays above 0.9 V
Xmc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ low vt and short, so 45 uA fits at ss, 1.62 V, -40 C
Xmp out c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as the other output mirror

* cascode gate
Xks nk vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter bias unit
Xkd nk nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, about 0.35 V of drain-source for mo at 45 uA
Xkc vss nk vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1 pF holds nk against the kick of each exchange
.ends regn

.subckt stage vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vbrp da db dx dy oa ob ox oy gr

* source a
Xa da vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=1 nf=64 ad=188.5 as=188.5 pd=1319 ps=1319 $ 8 units of w=160 l=1: 100 uA each within 0.2 V of vdd, long for output resistance

* source b
Xb db vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1280 l=1 nf=64 ad=188.5 as=188.5 pd=1319 ps=1319 $ same as source a

* source choppers, make before break
Xap fp pg2 da vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=19.57 as=19.57 pd=137.6 ps=137.6 $ 30 mV at 800 uA
Xan fn pg1 da vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=19.57 as=19.57 pd=137.6 ps=137.6 $ same as the first chopper switch
Xbn fn pg2 db vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=19.57 as=19.57 pd=137.6 ps=137.6 $ same as the first chopper switch
Xbp fp pg1 db vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=19.57 as=19.57 pd=137.6 ps=137.6 $ same as the first chopper switch

* pmos cascodes
Xcp vctrlp gcp fp vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=32 ad=119.6 as=119.6 pd=834.6 ps=834.6 $ standard vt keeps the gate 0.3 to 1.1 V, where an nmos switch passes it. vdsat 0.12 V at 800 uA, ss, 125 C
Xcn vctrln gcn fn vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=32 ad=119.6 as=119.6 pd=834.6 ps=834.6 $ same as the p-side cascode

* pmos cascode gates, each taken from the regulator of the source on that side
Xta1n oa p1d gcp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the hand-over, 0.5 V of overdrive or more at every corner
Xta1p oa p1bd gcp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes over with the gate near 1.3 V at ff, 125 C and balances the nmos charge
Xta2n oa p2d gcn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the hand-over, 0.5 V of overdrive or more at every corner
Xta2p oa p2bd gcn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes over with the gate near 1.3 V at ff, 125 C and balances the nmos charge
Xtb1n ob p1d gcn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the hand-over, 0.5 V of overdrive or more at every corner
Xtb1p ob p1bd gcn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes over with the gate near 1.3 V at ff, 125 C and balances the nmos charge
Xtb2n ob p2d gcp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the hand-over, 0.5 V of overdrive or more at every corner
Xtb2p ob p2bd gcp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes over with the gate near 1.3 V at ff, 125 C and balances the nmos charge

* nmos cascodes
Xkp vctrlp gkp qp vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=16 ad=49.3 as=49.3 pd=349.9 ps=349.9 $ standard vt keeps the gate near 1.1 V, where a pmos switch passes it
Xkn vctrln gkn qn vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=16 ad=49.3 as=49.3 pd=349.9 ps=349.9 $ same as the p-side cascode

* sink choppers
Xxp qp pg2b dx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ 30 mV at 800 uA
Xxn qn pg1b dx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the first sink chopper switch
Xyn qn pg2b dy vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the first sink chopper switch
Xyp qp pg1b dy vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the first sink chopper switch

* sink x
Xx dx vsink vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9 $ 8 units of w=20 l=0.5, gate set by the common-mode loop

* sink y
Xy dy vsink vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9 $ same as sink x

* nmos cascode gates, each taken from the regulator of the sink on that side
Xtx1n ox p1d gkp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps the pmos switch at ff, 125 C
Xtx1p ox p1bd gkp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the hand-over with the gate near 1.1 V
Xtx2n ox p2d gkn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps the pmos switch at ff, 125 C
Xtx2p ox p2bd gkn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the hand-over with the gate near 1.1 V
Xty1n oy p1d gkn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps the pmos switch at ff, 125 C
Xty1p oy p1bd gkn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the hand-over with the gate near 1.1 V
Xty2n oy p2d gkp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps the pmos switch at ff, 125 C
Xty2p oy p2bd gkp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the hand-over with the gate near 1.1 V

* dump replica
Xr dump vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2560 l=1 nf=128 ad=374.1 as=374.1 pd=2617 ps=2617 $ both sources' worth, more than both tails
Xrc vss gr dump vdd sky130_fd_pr__pfet_01v8 w=800 l=0.18 nf=32 ad=119.6 as=119.6 pd=834.6 ps=834.6 $ same as the fold-node cascodes
Xrf dump vbrp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ about 100 uA, keeps the dump pole above 100 MHz when the tails take most of the replica at 70 uA

* chopping phases
Xn1a p1 chopb n1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate of the non-overlap generator
Xn1b n1a p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate of the non-overlap generator
Xn1c p1 chopb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum nor gate of the non-overlap generator
Xn1d p1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum nor gate of the non-overlap generator
Xn2a p2 chop n2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate of the non-overlap generator
Xn2b n2a p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor gate of the non-overlap generator
Xn2c p2 chop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum nor gate of the non-overlap generator
Xn2d p2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum nor gate of the non-overlap generator
Xi1n p1x p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase buffer and the source switch driver
Xi1p p1x p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the phase buffer and the source switch driver
Xi2n p1d p1x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the nmos hand-over gates
Xi2p p1d p1x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the nmos hand-over gates
Xi3n p1bd p1d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 0.35 pF of pmos hand-over gate
Xi3p p1bd p1d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives 0.35 pF of pmos hand-over gate
Xi4n p2x p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase buffer and the source switch driver
Xi4p p2x p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the phase buffer and the source switch driver
Xi5n p2d p2x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the nmos hand-over gates
Xi5p p2d p2x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the nmos hand-over gates
Xi6n p2bd p2d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 0.35 pF of pmos hand-over gate
Xi6p p2bd p2d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives 0.35 pF of pmos hand-over gate

* switch drivers
Xd1n pg1 p1x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 0.5 pF of chopper gate
Xd1p pg1 p1x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the pmos chopper gates
Xd2n pg2 p2x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pmos chopper gates
Xd2p pg2 p2x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the pmos chopper gates
Xd3n pg1b p1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sink chopper gates
Xd3p pg1b p1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sink chopper gates
Xd4n pg2b p2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sink chopper gates
Xd4p pg2b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sink chopper gates
.ends stage

.subckt out vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vrefp vrefn vbrn vbrp
Xstage vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vbrp da db dx dy oa ob ox oy gr stage

* regulators, each exchanged with its own source or sink
Xra vdd vss da vrefp oa vbrn regp
Xrb vdd vss db vrefp ob vbrn regp
Xrx vdd vss dx vrefn ox vbrp regn
Xry vdd vss dy vrefn oy vbrp regn
Xrr vdd vss dump vrefp gr vbrn regp
.ends out
