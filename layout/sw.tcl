set cell sw
set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir rows_begin.tcl]

# rows, top to bottom, of {name type w l nf gate {source/drain nets} body}
# tails in half units (w=10, nf=2): seven units a side cannot share one centroid in
# one or two rows, fourteen halves a side in ABBA/BAAB rows can
set dummy_tail {nfet_01v8 5 2 2 vss {vss vss vss} vss}
set rows {}
set r 0
foreach pattern {ABBAABBAABBAAB BAABBAABBAABBA} {
    set row [list [concat d${r}_0 $dummy_tail]]
    set i 0
    foreach c [split $pattern {}] {
        if {$c eq "A"} {set drain tu} else {set drain td}
        lappend row [list t$c${r}_$i nfet_01v8 5 2 2 vbn [list vss $drain vss] vss]
        incr i
    }
    lappend row [concat d${r}_1 $dummy_tail]
    lappend rows $row
    incr r
}

# cascodes side by side between dummies, in the row of the switches so that su and sd
# stay in one channel
set row {
    {dc0 nfet_01v8 10 0.5 1 vss {vss vss} vss}
    {cu nfet_01v8 10 0.5 4 vbnc {tu su tu su tu} vss}
    {cd nfet_01v8 10 0.5 4 vbnc {td sd td sd td} vss}
    {dc1 nfet_01v8 10 0.5 1 vss {vss vss} vss}
    {gap 1}
}

# each switch as four single fingers, because several fingers at l=0.15 put gate
# contacts at both ends; ABBABAAB gives both halves of a pair one centroid
lappend row {ds0 nfet_01v8 5 0.15 1 vss {vss vss} vss}
foreach {a b} {su sub sd sdb} {
    set i 0
    foreach c [split ABBABAAB {}] {
        if {$c eq "A"} {set n $a} else {set n $b}
        switch $n {
            su {set net {su fn up}}
            sub {set net {su dump upb}}
            sd {set net {sd fp dn}}
            sdb {set net {sd dump dnb}}
        }
        lappend row [list ${n}_$i nfet_01v8 5 0.15 1 [lindex $net 2] [lrange $net 0 1] vss]
        incr i
    }
}
lappend row {ds1 nfet_01v8 5 0.15 1 vss {vss vss} vss}
lappend rows $row

set west_pads {up upb dn dnb}
set east_pads {fp fn dump}
set north_pads {vbn vbnc vdd}
set south_pads {vss}
set ports {vdd vss up upb dn dnb fp fn dump vbn vbnc}
set wide_pads {vdd vss}
set unused_pads {vdd}
set east_row 2
set pitch 0.6
set device_count 0
# the east pads take three tracks of one channel, spaced for 2 um pads
set wide_pitch 2.6

source [file join $layout_dir rows_end.tcl]
