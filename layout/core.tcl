set root [pwd]

# Each block is drawn by its own Magic run under build/blocks/BLOCK (make layout). Generated
# device cells of different runs can share a name, so each is copied here with the block's
# name in front of its own.
file mkdir build/layout
foreach block {sw bias cmfb out} {
    set from build/blocks/$block/build/layout
    set names {}
    foreach path [glob -directory $from *.mag] {
        lappend names [file rootname [file tail $path]]
    }
    foreach name $names {
        set file [open $from/$name.mag]
        set text [read $file]
        close $file
        foreach other $names {
            if {$other ne $block} {
                regsub -all -line "^use $other " $text "use ${block}_$other " text
            }
        }
        set target [expr {$name eq $block ? $block : "${block}_$name"}]
        set file [open build/layout/$target.mag w]
        puts -nonewline $file $text
        close $file
    }
}
cd build/layout

proc um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# pads of a block, from the port labels of its written cell
proc read_pads {block} {
    global pad size
    set file [open $block.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^[rf]label\s+metal3\s+(?:[a-z]+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+.*?(\S+)$} \
                $line -> x1 y1 x2 y2 name]} {
            set pad($block,$name) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    load $block
    select top cell
    set b [box values]
    set size($block) [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

foreach block {sw bias cmfb out} {
    read_pads $block
}

cellname create core
load core
drc off
units microns
snap internal

# placement, bottom row sw and out with the fold nodes facing, top row bias and cmfb.
# A west channel carries ibias, en and the supply trunks, a middle channel the bias lines.
set west 14
set gap 22
lassign $size(sw) sw_w sw_h
lassign $size(out) out_w out_h
lassign $size(bias) bias_w bias_h
lassign $size(cmfb) cmfb_w cmfb_h

proc centre {block name} {
    global pad origin
    lassign $pad($block,$name) x1 y1 x2 y2
    lassign $origin($block) ox oy
    return [list [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + ($y1 + $y2) / 2}]]
}

proc edge_y {block name} {
    global pad origin
    lassign $pad($block,$name) x1 y1 x2 y2
    return [expr {[lindex $origin($block) 1] + ($y1 + $y2) / 2}]
}

set origin(out) [list [expr {$west + $sw_w + $gap}] 0]
set origin(sw) [list 0 0]
set sw_y [expr {[edge_y out fp] - ([lindex $pad(sw,fp) 1] + [lindex $pad(sw,fp) 3]) / 2}]
set origin(sw) [list $west $sw_y]
set middle [expr {max($out_h, $sw_y + $sw_h) + 4}]
set tracks 14
set pitch 3
set top_row [expr {$middle + $tracks * $pitch + 4}]
set origin(bias) [list $west $top_row]
set origin(cmfb) [list [expr {$west + $bias_w + $gap}] $top_row]
set top [expr {$top_row + max($bias_h, $cmfb_h) + 4}]

foreach block {sw out bias cmfb} {
    lassign $origin($block) x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $block child 0 0 parent [um $x] [um $y]
}

# wiring: horizontal runs on metal3, vertical runs on metal4, a via3 stack at each bend
# and where a vertical run lands on a pad
proc via3 {x y w} {
    set h [expr {$w / 2}]
    rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set c [expr {$h - 0.07}]
    rect via3 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc route {w points} {
    set h [expr {$w / 2}]
    set n [llength $points]
    set layers {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $points $i] x1 y1
        lassign [lindex $points [expr {$i + 1}]] x2 y2
        if {abs($y1 - $y2) < 0.001 || abs($y1 - $y2) < 2 * $w} {
            # a short jog stays on metal3, because two via stacks would sit too close
            rect metal3 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
            lappend layers 3
        } else {
            rect metal4 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
            lappend layers 4
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set before [expr {$i == 0 ? 3 : [lindex $layers [expr {$i - 1}]]}]
        set after [expr {$i == $n - 1 ? 3 : [lindex $layers $i]}]
        if {$before != $after} {
            via3 {*}[lindex $points $i] $w
        }
    }
}

# a pad's centre and the point where its run meets a channel coordinate
proc down {block name y} {
    lassign [centre $block $name] x
    return [list $x $y]
}

set track_y {}
for {set i 0} {$i < $tracks} {incr i} {
    lappend track_y [expr {$middle + 2 + $i * $pitch}]
}
proc track {i} {
    global track_y
    return [lindex $track_y $i]
}

# fold nodes and dump, sw east to out west. The upper pad turns first, so that no run
# passes over another's bend.
set jog [expr {$west + $sw_w + 4}]
foreach name {fp dump fn} {
    lassign [centre sw $name] xa ya
    lassign [centre out $name] xb yb
    if {abs($ya - $yb) < 0.001} {
        route 1.2 [list [list $xa $ya] [list $xb $yb]]
    } else {
        route 1.2 [list [list $xa $ya] [list $jog $ya] [list $jog $yb] [list $xb $yb]]
        set jog [expr {$jog + 4}]
    }
}

# bias lines through the middle channel
set ibias_x 2
set en_x 5
set vss_x 8
set vdd_x 12
set cmfb_channel [expr {$west + $bias_w + 4}]
proc vertical_route {w a b t} {
    # pad a, down or up to track t, along it, to pad b
    lassign $a xa ya
    lassign $b xb yb
    route $w [list [list $xa $ya] [list $xa $t] [list $xb $t] [list $xb $yb]]
}

vertical_route 0.8 [centre bias vbn] [centre sw vbn] [track 0]
vertical_route 0.8 [centre bias vbnc] [centre sw vbnc] [track 1]
vertical_route 0.8 [centre bias vbp] [centre out vbp] [track 2]
vertical_route 0.8 [centre bias vrefp] [centre out vrefp] [track 3]
vertical_route 0.8 [centre bias vrefn] [centre out vrefn] [track 4]
vertical_route 0.8 [centre bias vbrp] [centre out vbrp] [track 5]
vertical_route 0.8 [centre cmfb vsink] [centre out vsink] [track 6]

# vbp and vbrp on to cmfb's west pads through the channel between bias and cmfb
foreach {name t x} [list vbp 2 [expr {$cmfb_channel + 4}] vbrp 5 [expr {$cmfb_channel + 8}]] {
    lassign [centre out $name] xo
    lassign [centre cmfb $name] xc yc
    route 0.8 [list [list $xo [track $t]] [list $x [track $t]] [list $x $yc] [list $xc $yc]]
}

# icm, bias east to cmfb west
lassign [centre bias icm] xa ya
lassign [centre cmfb icm] xb yb
route 0.8 [list [list $xa $ya] [list $cmfb_channel $ya] [list $cmfb_channel $yb] [list $xb $yb]]

# ibias, bias west to out's regulator bias, through the west channel
lassign [centre bias ibias] xa ya
lassign [centre out vbrn] xb yb
route 0.8 [list [list $xa $ya] [list $ibias_x $ya] [list $ibias_x [track 7]] [list $xb [track 7]] [list $xb $yb]]

# en, cmfb north to bias west, over the top row
set above [expr {$top + 3}]
lassign [centre cmfb en] xa ya
lassign [centre bias en] xb yb
route 0.8 [list [list $xa $ya] [list $xa $above] [list $en_x $above] [list $en_x $yb] [list $xb $yb]]

# supplies: vdd along the top and through the middle channel, vss along the bottom and
# through the middle channel, joined by trunks in the west channel
set vdd_top [expr {$top + 7}]
set vss_bottom -6
foreach block {bias cmfb} {
    lassign [centre $block vdd] x y
    route 2 [list [list $x $y] [list $x $vdd_top]]
}
lassign [centre bias vdd] x1
lassign [centre cmfb vdd] x2
route 2 [list [list $vdd_x $vdd_top] [list $x2 $vdd_top]]
route 2 [list [list $vdd_x $vdd_top] [list $vdd_x [track 9]]]
foreach block {sw out} {
    lassign [centre $block vdd] x y
    route 2 [list [list $x $y] [list $x [track 9]]]
}
lassign [centre out vdd] x2
route 2 [list [list $vdd_x [track 9]] [list $x2 [track 9]]]

foreach block {bias cmfb} {
    lassign [centre $block vss] x y
    route 2 [list [list $x $y] [list $x [track 12]]]
}
lassign [centre cmfb vss] x2
route 2 [list [list $vss_x [track 12]] [list $x2 [track 12]]]
route 2 [list [list $vss_x [track 12]] [list $vss_x $vss_bottom]]
foreach block {sw out} {
    lassign [centre $block vss] x y
    route 2 [list [list $x $y] [list $x $vss_bottom]]
}
lassign [centre out vss] x2
route 2 [list [list $vss_x $vss_bottom] [list $x2 $vss_bottom]]

# core ports, one label each on a metal3 copy of the block's pad
set ports {
    vdd bias vdd vss out vss ibias bias ibias en bias en s0 bias s0 s1 bias s1
    bgood bias bgood up sw up upb sw upb dn sw dn dnb sw dnb chop out chop
    chopb out chopb vtank cmfb vtank vctrlp out vctrlp vctrln out vctrln
    sensep cmfb vctrlp sensen cmfb vctrln
}
set index 1
foreach {port block name} $ports {
    lassign $pad($block,$name) x1 y1 x2 y2
    lassign $origin($block) ox oy
    rect metal3 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    box values [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
    label $port c metal3
    port make $index
    incr index
}

select top cell
puts "core bbox [box values]"
save core
quit -noprompt
