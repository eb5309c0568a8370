set cell bias
set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir rows_begin.tcl]

# rows, top to bottom, of {name type w l nf gate {source/drain nets} body}
# a resistor's gate is its upper end, a capacitor's gate its top plate
set rows {}

# stage-two mirror in pairs of units, the reference pair in the middle
set row [list {pd0 pfet_01v8_lvt 4 2 2 vdd {vdd vdd vdd} vdd}]
set k 0
foreach n {X3b X2b X3b X2b X3a X1d X2a X2b X3b X2b X3b} {
    switch $n {
        X1d {set net {p1 p1}}
        X2a {set net {p1 vbn}}
        X3a {set net {p1 vbnc}}
        X2b {set net {g2b vbn}}
        X3b {set net {g2b vbnc}}
    }
    lassign $net gate drain
    lappend row [list ${n}_$k pfet_01v8_lvt 4 2 2 $gate [list vdd $drain vdd] vdd]
    incr k
}
lappend row {pd1 pfet_01v8_lvt 4 2 2 vdd {vdd vdd vdd} vdd}
lappend rows $row

# selects, parking switches and flag pull-ups, the source diode, the regulator mirror
lappend rows {
    {Xenp pfet_01v8 1 0.15 1 en {vdd enb} vdd}
    {Xs0p pfet_01v8 1 0.15 1 s0 {vdd s0b} vdd}
    {Xs1p pfet_01v8 1 0.15 1 s1 {vdd s1b} vdd}
    {Xg1p pfet_01v8 1 0.15 1 s0b {ibias g1b} vdd}
    {X1off pfet_01v8 1 0.15 1 en {vdd p1} vdd}
    {Xg2p pfet_01v8 1 0.15 1 s1b {p1 g2b} vdd}
    {Xg2off pfet_01v8 1 0.15 1 s1 {vdd g2b} vdd}
    {X4off pfet_01v8 1 0.15 1 en {vdd vbp} vdd}
    {X5off pfet_01v8 1 0.15 1 en {vdd vbrp} vdd}
    {X11p pfet_01v8 1 0.15 1 bgn {vdd bgm} vdd}
    {X12p pfet_01v8 1 0.15 1 bgm {vdd bgk} vdd}
    {X13p pfet_01v8 1 0.15 1 bgk {vdd bgood} vdd}
    {X10p pfet_01v8 0.42 8 1 vss {vdd bgn} vdd}
    {gap 2}
    {X4d pfet_01v8 20 1 8 vbp {vdd vbp vdd vbp vdd vbp vdd vbp vdd} vdd}
    {gap 2}
    {pd2 pfet_01v8_lvt 4 2 1 vdd {vdd vdd} vdd}
    {X7 pfet_01v8_lvt 4 2 1 vbrp {vdd vrefn} vdd}
    {X5d pfet_01v8_lvt 4 2 1 vbrp {vdd vbrp} vdd}
    {Xcm pfet_01v8_lvt 4 2 1 vbrp {vdd icm} vdd}
    {pd3 pfet_01v8_lvt 4 2 1 vdd {vdd vdd} vdd}
    {Xcasp pfet_01v8_lvt 2 2 1 vbrp {vdd vcas} vdd}
}

# reference unit between the stage-one copies, the flag copy at the end; the tail
# unit and its copy in the half units of the switch block's tails
lappend rows {
    {nd0 nfet_01v8 4 2 1 vss {vss vss} vss}
    {X10 nfet_01v8 4 2 1 ibias {vss bgn} vss}
    {X5 nfet_01v8 4 2 1 ibias {vss vbrp} vss}
    {X1a nfet_01v8 4 2 1 ibias {vss m1a} vss}
    {Xin nfet_01v8 4 2 1 ibias {vss m0} vss}
    {X1b nfet_01v8 4 2 1 g1b {vss m1b} vss}
    {X6 nfet_01v8 4 2 1 ibias {vss vrefp} vss}
    {nd1 nfet_01v8 4 2 1 vss {vss vss} vss}
    {gap 2}
    {nd2 nfet_01v8 5 2 2 vss {vss vss vss} vss}
    {Xbn_0 nfet_01v8 5 2 2 vbn {vss tref vss} vss}
    {X4_0 nfet_01v8 5 2 2 vbn {vss vbp vss} vss}
    {X4_1 nfet_01v8 5 2 2 vbn {vss vbp vss} vss}
    {Xbn_1 nfet_01v8 5 2 2 vbn {vss tref vss} vss}
    {nd3 nfet_01v8 5 2 2 vss {vss vss vss} vss}
    {gap 2}
    {Xbnc nfet_01v8 2.5 2 1 vbnc {vss vbnc} vss}
    {Xcasd nfet_01v8 1 4 1 vcas {vss vcas} vss}
}

# cascodes, logic and the reference resistors
lappend rows {
    {Xinc nfet_01v8 4 0.5 1 vcas {m0 ibias} vss}
    {X1ac nfet_01v8 4 0.5 1 vcas {m1a p1} vss}
    {X1bc nfet_01v8 4 0.5 1 vcas {m1b p1} vss}
    {Xbnk nfet_01v8 5.7 0.5 1 vbnc {tref vbn} vss}
    {gap 2}
    {Xeni nfet_01v8 0.65 0.15 1 en {vss enb} vss}
    {Xs0n nfet_01v8 0.65 0.15 1 s0 {vss s0b} vss}
    {Xs1n nfet_01v8 0.65 0.15 1 s1 {vss s1b} vss}
    {Xinoff nfet_01v8 1 0.15 1 enb {vss ibias} vss}
    {Xcasoff nfet_01v8 1 0.15 1 enb {vss vcas} vss}
    {Xg1n nfet_01v8 1 0.15 1 s0 {ibias g1b} vss}
    {Xg1off nfet_01v8 1 0.15 1 s0b {vss g1b} vss}
    {Xg2n nfet_01v8 1 0.15 1 s1 {p1 g2b} vss}
    {Xbnoff nfet_01v8 1 0.15 1 enb {vss vbn} vss}
    {Xbncoff nfet_01v8 1 0.15 1 enb {vss vbnc} vss}
    {X11n nfet_01v8 0.65 0.15 1 bgn {vss bgm} vss}
    {X12n nfet_01v8 0.65 0.15 1 bgm {vss bgk} vss}
    {X13n nfet_01v8 0.65 0.15 1 bgk {vss bgood} vss}
    {gap 2}
    {Xr6 res_high_po_0p35 0.35 19 1 vdd {vrefp} vss}
    {gap 2}
    {Xr7 res_high_po_0p35 0.35 24 1 vrefn {vss} vss}
}

# bypass capacitors, bottom plates on the supplies
lappend rows {
    {Xc6 cap_mim_m3_1 10 10 1 vrefp {vdd} none}
    {gap 6}
    {Xc7 cap_mim_m3_1 10 10 1 vrefn {vss} none}
}

set west_pads {ibias en s0 s1 bgood}
set east_pads {icm}
set north_pads {vdd}
set south_pads {vbn vbnc vbp vrefp vrefn vbrp vss}
set ports {vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm}
set wide_pads {vdd vss}
set unused_pads {}
set east_row 1

set pitch 0.6
set device_count 0
set wide_pitch 0.6

source [file join $layout_dir rows_end.tcl]
