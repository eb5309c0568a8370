.subckt lf vctrlp vctrln vss
Xrp vctrlp zp vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm
Xcp zp vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=100 $ 180 pF
Xc2p vctrlp vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=33.18 m=20 $ 40 pF
Xrn vctrln zn vss sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm, as the p side
Xcn zn vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=100 $ 180 pF, as the p side
Xc2n vctrln vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=33.18 m=20 $ 40 pF, as the p side
.ends lf
