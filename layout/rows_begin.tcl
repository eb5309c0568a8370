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

