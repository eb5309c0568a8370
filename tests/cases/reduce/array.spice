* array, extracted by Magic
.subckt array vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3 l=0.5
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=1k pd=4.58 as=0.58 ps=4.58 w=4 l=1
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=13.75
Cw0 a b 1.2e-16
.ends
