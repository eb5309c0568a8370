.subckt sw vdd vss up upb dn dnb fp fn dump vbn vbnc

* up tail, one common-centroid array of 7 units with the down tail
Xtu tu vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=2 nf=28 ad=21.02 as=21.02 pd=153.4 ps=153.4 $ 7 units of w=20 l=2: w/l of 10 keeps the overdrive near 0.25 V at 100 uA
Xcu su vbnc tu vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ cascode isolates the tail drain from the steering edges

* down tail
Xtd td vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=2 nf=28 ad=21.02 as=21.02 pd=153.4 ps=153.4 $ same as the up tail
Xcd sd vbnc td vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ same as the up cascode

* steering pairs
Xsu fn up su vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ wide enough that su stays above the cascode's headroom at ss
Xsub dump upb su vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the up steering switch
Xsd fp dn sd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the up steering switch
Xsdb dump dnb sd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ same as the up steering switch
.ends sw
