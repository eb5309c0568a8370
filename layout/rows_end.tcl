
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
