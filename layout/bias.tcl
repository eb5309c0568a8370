set cell bias
file mkdir build/layout
cd build/layout
file delete -force $cell.mag
drc off
units microns
snap internal
cellname create $cell
load $cell

proc um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc device {name type w l nf} {
    global device_count
    incr device_count
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    if {[string match *fet* $type]} {
        dict set p nf $nf
        dict set p botc 0
    }
    # contacts on the left side of each guard ring only, so that abutted rings of
    # unequal height never stack two rows of tap contacts out of step
    if {![string match cap* $type]} {
        dict set p viagl 100
        dict set p grc 0
    }
    box values [um [expr {$device_count * 30}]] 500um [um [expr {$device_count * 30}]] 500um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    return [instance list abutment $name]
}

# move an instance so that its abutment box starts at x y
proc place {name x y} {
    set a [instance list abutment $name]
    select cell $name
    set b [box values]
    move to [um [expr {$x - [lindex $a 0] + [lindex $b 0]}]] [um [expr {$y - [lindex $a 1] + [lindex $b 1]}]]
    select clear
}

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

# generate every device in a staging area, placed later
foreach row $rows {
    foreach d $row {
        lassign $d name type w l nf
        if {$name eq "gap"} continue
        set a [device $name $type $w $l $nf]
        set width($name) [expr {[lindex $a 2] - [lindex $a 0]}]
        set height($name) [expr {[lindex $a 3] - [lindex $a 1]}]
    }
}

# nets of each channel: gates above a row, drains, sources and bodies below it
set channels {top}
set chan_nets(top) $north_pads
set r 0
foreach row $rows {
    set chan_nets(g$r) {}
    set chan_nets(s$r) {}
    foreach d $row {
        lassign $d name type w l nf gate sd body
        if {$name eq "gap"} continue
        lappend chan_nets(g$r) $gate
        lappend chan_nets(s$r) {*}$sd
        if {$body ne "none"} {lappend chan_nets(s$r) $body}
    }
    set chan_nets(g$r) [lsort -unique $chan_nets(g$r)]
    set chan_nets(s$r) [lsort -unique $chan_nets(s$r)]
    lappend channels g$r s$r
    incr r
}
set chan_nets(bot) $south_pads
lappend channels bot
foreach n $unused_pads {
    set chan_nets(top) [lsearch -all -inline -not -exact $chan_nets(top) $n]
}

# spines on the west side join a net's tracks and its west pad
foreach ch $channels {
    foreach n $chan_nets($ch) {
        if {![info exists uses($n)]} {set uses($n) 0}
        incr uses($n)
    }
}
set spines $west_pads
foreach n [lsort [array names uses]] {
    if {$uses($n) > 1 && [lsearch $spines $n] < 0} {lappend spines $n}
}
set i 0
foreach n $spines {
    set spine_x($n) [expr {2.6 + $i * $pitch}]
    incr i
}
set x0 [expr {2.6 + [llength $spines] * $pitch + 1.5}]

# stack channels and rows from the top down
set y 0.0
set r 0
set bands {}
foreach ch $channels {
    if {$ch eq "s$east_row"} {set p $wide_pitch} else {set p $pitch}
    set k 0
    foreach n $chan_nets($ch) {
        set track_y($ch,$n) [expr {$y - $k * $p}]
        set track_x($ch,$n) {}
        incr k
    }
    if {$k > 0} {set y [expr {$y - ($k - 1) * $p}]}
    if {$ch eq "top"} {set y_top [expr {$y + ($k - 1) * $p}]}
    if {$ch eq "bot"} {set y_bot $y}
    if {[string match g* $ch]} {
        set r [string range $ch 1 end]
        set row [lindex $rows $r]
        set h 0
        set margin 1.0
        foreach d $row {
            lassign $d name type
            if {$name ne "gap" && $height($name) > $h} {set h $height($name)}
            if {[string match cap* $type]} {set margin 3.5}
        }
        set top [expr {$y - $margin}]
        set bottom [expr {$top - $h}]
        set row_bottom($r) $bottom
        lappend bands [list $bottom $top]
        set y [expr {$bottom - $margin}]
    } else {
        set y [expr {$y - 1.2}]
    }
}

# shift so that the south edge is at zero
set shift [expr {2.6 - $y_bot}]
foreach key [array names track_y] {
    set track_y($key) [expr {$track_y($key) + $shift}]
}
set bands [lmap b $bands {lmap v $b {expr {$v + $shift}}}]
set y_top [expr {$y_top + $shift}]
set y_bot [expr {$y_bot + $shift}]
set r 0
foreach row $rows {
    set x $x0
    foreach d $row {
        set name [lindex $d 0]
        if {$name eq "gap"} {
            set x [expr {$x + [lindex $d 1]}]
            continue
        }
        place $name $x [expr {$row_bottom($r) + $shift}]
        set x [expr {$x + $width($name)}]
    }
    incr r
}

# stubs from every terminal to its track
proc stub {ch net x y} {
    global track_y track_x
    set ty $track_y($ch,$net)
    if {$ty < $y} {
        rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ty + 0.16}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    lappend track_x($ch,$net) $x
}

set r 0
foreach row $rows {
    foreach d $row {
        lassign $d name type w l nf gate sd body
        if {$name eq "gap"} continue
        lassign [instance list abutment $name] ax1 ay1 ax2 ay2
        set cx [expr {($ax1 + $ax2) / 2.0}]
        set cy [expr {($ay1 + $ay2) / 2.0}]
        if {[string match res* $type]} {
            stub g$r $gate $cx [expr {$ay2 - 1.65}]
            stub s$r [lindex $sd 0] $cx [expr {$ay1 + 1.65}]
            stub s$r $body $ax1 $cy
            continue
        }

        # a capacitor's plates come down through via stacks just outside the plate
        if {[string match cap* $type]} {
            set px [expr {$ax1 + 0.2 + $w / 2.0}]
            set yt [expr {$cy + $l / 2.0 + 2.0}]
            set yb [expr {$cy - $l / 2.0 - 0.7}]
            rect metal4 [expr {$px - 0.5}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$px + 0.5}] [expr {$yt + 0.25}]
            via3 $px $yt
            via2 $px $yt
            via1 $px $yt
            stub g$r $gate $px $yt
            rect metal3 [expr {$px - 0.5}] [expr {$yb - 0.25}] [expr {$px + 0.5}] [expr {$cy - $l / 2.0}]
            via2 $px $yb
            via1 $px $yb
            stub s$r [lindex $sd 0] $px $yb
            continue
        }
        if {[string match pfet* $type]} {
            set dy [expr {$cy - 0.18}]
            set gy [expr {$cy + $w / 2.0 + 0.14}]
        } else {
            set dy [expr {$cy - 0.155}]
            set gy [expr {$cy + $w / 2.0 + 0.12}]
        }
        set fp [expr {$l + 0.29}]
        set i 0
        foreach n $sd {
            stub s$r $n [expr {$cx + ($i - $nf / 2.0) * $fp}] $dy
            incr i
        }
        if {$nf > 1} {
            set g0 [expr {$cx + (0.5 - $nf / 2.0) * $fp}]
            rect metal1 [expr {$g0 - 0.115}] [expr {$gy - 0.115}] [expr {2 * $cx - $g0 + 0.115}] [expr {$gy + 0.115}]
        }
        stub g$r $gate $cx $gy
        stub s$r $body $ax1 $dy
    }
    incr r
}

# east pads sit at the ends of their tracks
select top cell
set x_east [expr {[lindex [box values] 2] + 3.0}]
foreach n $east_pads {
    lappend track_x(s$east_row,$n) [expr {$x_east - 1.1}]
}

# west pads land on their spines inside row bands, where no track crosses
set band_index 0
set y_next [lindex $bands 0 1]
foreach n $west_pads {
    if {[lsearch $wide_pads $n] >= 0} {set half 2.0} else {set half 1.0}
    while 1 {
        lassign [lindex $bands $band_index] b0 b1
        set c [expr {min($y_next, $b1) - $half}]
        if {$c - 0.3 >= $b0} break
        incr band_index
        set y_next [lindex $bands $band_index 1]
    }
    set west_y($n) $c
    set y_next [expr {$c - $half - 0.4}]
}

# tracks and spines
foreach ch $channels {
    foreach n $chan_nets($ch) {
        set xs $track_x($ch,$n)
        if {[info exists spine_x($n)]} {lappend xs $spine_x($n)}
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set ty $track_y($ch,$n)
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ty - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$ty + 0.16}]
        if {[info exists spine_x($n)]} {
            via1 $spine_x($n) $ty
            lappend spine_y($n) $ty
        }
    }
}
foreach n $west_pads {
    lappend spine_y($n) $west_y($n)
}
foreach n $spines {
    set ys [lsort -real $spine_y($n)]
    set x $spine_x($n)
    rect metal1 [expr {$x - 0.16}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.16}] [expr {[lindex $ys end] + 0.16}]
}

# pads
set y_north [expr {$y_top + 2.6}]
set y_south [expr {$y_bot - 2.6}]
set pads {}
foreach n $west_pads {
    if {[lsearch $wide_pads $n] >= 0} {set half 2.0} else {set half 1.0}
    set x $spine_x($n)
    set y $west_y($n)
    via1 $x $y
    via2 $x $y
    lappend pads [list $n 0 [expr {$y - $half}] [expr {max($x + 0.35, 2.0)}] [expr {$y + $half}]]
}
foreach n $east_pads {
    set y $track_y(s$east_row,$n)
    via2 [expr {$x_east - 1.1}] $y
    lappend pads [list $n [expr {$x_east - 2.2}] [expr {$y - 1.0}] $x_east [expr {$y + 1.0}]]
}
set x [expr {$x0 + 2.0}]
foreach n $north_pads {
    if {[lsearch $wide_pads $n] >= 0} {set half 2.0} else {set half 1.0}
    set x [expr {$x + $half}]
    if {[info exists track_y(top,$n)]} {
        set y $track_y(top,$n)
        foreach dx [expr {$half > 1 ? {-1.2 0 1.2} : {-0.5 0.5}}] {via2 [expr {$x + $dx}] $y}
        rect metal2 $spine_x($n) [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        set y [expr {$y - 0.35}]
    } else {
        set y [expr {$y_north - 2.0}]
    }
    lappend pads [list $n [expr {$x - $half}] $y [expr {$x + $half}] $y_north]
    set x [expr {$x + $half + 1.0}]
}
set x [expr {$x0 + 2.0}]
foreach n $south_pads {
    if {[lsearch $wide_pads $n] >= 0} {set half 2.0} else {set half 1.0}
    set x [expr {$x + $half}]
    set y $track_y(bot,$n)
    foreach dx [expr {$half > 1 ? {-1.2 0 1.2} : {-0.5 0.5}}] {via2 [expr {$x + $dx}] $y}
    rect metal2 $spine_x($n) [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    lappend pads [list $n [expr {$x - $half}] $y_south [expr {$x + $half}] [expr {$y + 0.35}]]
    set x [expr {$x + $half + 1.0}]
}
foreach pad $pads {
    rect metal3 {*}[lrange $pad 1 4]
    set pad_box([lindex $pad 0]) [lrange $pad 1 4]
}

# one label and port a pad, in subcircuit order
set index 1
foreach n $ports {
    box values {*}[lmap v $pad_box($n) {um $v}]
    label $n c metal3
    port make $index
    incr index
}

select top cell
puts "bbox [box values]"
foreach n $ports {
    lassign $pad_box($n) x1 y1 x2 y2
    puts [format "pad %s centre %.3f %.3f" $n [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
writeall force
quit -noprompt
