file mkdir build/layout
cd build/layout
file delete -force out.mag
drc off
snap internal
load out

proc i {v} {return [expr {round($v * 200.0)}]i}

proc rect {layer x0 y0 x1 y1} {
    box [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc hw {layer y x0 x1 w} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vw {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# one via1 with the wider enclosure on met1 vertically and on met2 horizontally
proc v1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v1a {x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect metal2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
}

proc v2a {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# generated cells are probed once in their own coordinates (internal units)
proc probe {cell type} {
    global P
    if {[info exists P($cell,bb)]} return
    set dc [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
    load $cell
    select top cell
    set P($cell,bb) [box values]
    box -100000 0 100000 100000
    select area polycont
    set P($cell,pc) [select bbox]
    box -100000 -100000 100000 0
    select area polycont
    set P($cell,pcb) [select bbox]
    box -100000 -100000 100000 100000
    select area $dc
    set P($cell,dc) [select bbox]
    set x0 [expr {[lindex $P($cell,dc) 0] + 17}]
    box [expr {$x0 - 4}] -100000 [expr {$x0 + 4}] 100000
    select area metal1
    set P($cell,s0) [select bbox]
    select clear
    load out
}

# device with its bounding box at (x, y); e and o are the nets of its even and odd stripes
proc dev {name type l fw nf x y e o g} {
    global D P
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $fw
    dict set p l $l
    dict set p nf $nf
    dict set p gtc 0
    dict set p botc 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    probe $cell $type
    select cell $name
    # turned over where the generator put the only gate contacts at the bottom
    set flip [expr {[llength $P($cell,pc)] == 0}]
    if {$flip} {upsidedown}
    move to [i $x] [i $y]
    set s 0.005
    lassign $P($cell,bb) lx0 ly0 lx1 ly1
    set ox [expr {$x - $lx0 * $s}]
    if {$flip} {
        set oy [expr {$y + $ly1 * $s}]
        set sg -1
    } else {
        set oy [expr {$y - $ly0 * $s}]
        set sg 1
    }
    set D($name,x0) $x
    set D($name,y0) $y
    set D($name,x1) [expr {$x + ($lx1 - $lx0) * $s}]
    set D($name,y1) [expr {$y + ($ly1 - $ly0) * $s}]
    set D($name,e) $e
    set D($name,o) $o
    set D($name,g) $g
    set first [expr {([lindex $P($cell,dc) 0] + 17) * $s}]
    set last [expr {([lindex $P($cell,dc) 2] - 17) * $s}]
    set pitch [expr {($last - $first) / $nf}]
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} {lappend sx [expr {$ox + $first + $k * $pitch}]}
    set D($name,sx) $sx
    set a [expr {$oy + $sg * [lindex $P($cell,s0) 1] * $s}]
    set b [expr {$oy + $sg * [lindex $P($cell,s0) 3] * $s}]
    set D($name,sy0) [expr {min($a, $b)}]
    set D($name,sy1) [expr {max($a, $b)}]

    # gate bar over the top contacts, and poly joining the fingers where contacts alternate
    if {$flip} {
        set pcl [expr {-[lindex $P($cell,pcb) 3]}]
        set pch [expr {-[lindex $P($cell,pcb) 1]}]
    } else {
        set pcl [lindex $P($cell,pc) 1]
        set pch [lindex $P($cell,pc) 3]
    }
    set gy0 [expr {$oy + ($pcl - 6) * $s}]
    set gy1 [expr {$oy + ($pch + 6) * $s}]
    set gx0 [expr {$first + $pitch / 2.0 + $ox}]
    set gx1 [expr {$last - $pitch / 2.0 + $ox}]
    set h [expr {max($l / 2.0 - 0.02, 0.145)}]
    set bx0 [expr {$gx0 - $h}]
    set bx1 [expr {$gx1 + $h}]
    if {$bx1 - $bx0 < 0.6} {
        set bx0 [expr {($gx0 + $gx1) / 2.0 - 0.3}]
        set bx1 [expr {($gx0 + $gx1) / 2.0 + 0.3}]
    }
    rect metal1 $bx0 $gy0 $bx1 $gy1
    if {$l < 0.3 && $nf > 1} {
        rect poly [expr {$gx0 - $l / 2.0}] [expr {$oy + $fw / 2.0 + 0.13}] \
            [expr {$gx1 + $l / 2.0}] [expr {$oy + ($pch + 16) * $s}]
        # the bottom contacts are joined too, each alone is under the met1 minimum area
        rect metal1 $bx0 [expr {$oy + ([lindex $P($cell,pcb) 1] - 6) * $s}] \
            $bx1 [expr {$oy + ([lindex $P($cell,pcb) 3] + 6) * $s}]
    }
    set D($name,gy1) $gy1
    set D($name,bx0) $bx0
    set D($name,gx) [expr {($gx0 + $gx1) / 2.0}]

    # ring tie on the bottom side
    set x1 $D($name,x1)
    rect viali [expr {$x + 0.66}] [expr {$y + 0.18}] [expr {$x1 - 0.66}] [expr {$y + 0.35}]
    v1a [expr {$x + 0.62}] [expr {$y + 0.07}] [expr {$x1 - 0.62}] [expr {$y + 0.46}]
}

# columns: vertical met1 runs joined to met2 tracks, drawn once all joins are known
proc defcol {key x w} {
    global C
    set C($key) [list $x $w]
    set C($key,y) {}
}

proc tapcol {key y h} {
    global C
    lassign $C($key) x w
    set a [expr {max($w, 0.32) / 2.0}]
    set b [expr {max($h, 0.32) / 2.0}]
    v1a [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    lappend C($key,y) [expr {$y - $b}] [expr {$y + $b}]
}

proc drawcols {} {
    global C
    foreach key [array names C] {
        if {[string match *,y $key]} continue
        if {[llength $C($key,y)] == 0} continue
        lassign $C($key) x w
        vw metal1 $x [tcl::mathfunc::min {*}$C($key,y)] [tcl::mathfunc::max {*}$C($key,y)] $w
    }
}

# stripes of the listed devices that carry net, joined by a met2 track at y
proc sd {net y w col devs} {
    global D C
    set xs {}
    foreach n $devs {
        foreach par {e o} k0 {0 1} {
            if {$D($n,$par) ne $net} continue
            set k 0
            foreach x $D($n,sx) {
                if {$k % 2 == $k0} {
                    if {$w > 0.5} {
                        v1a [expr {$x - 0.16}] [expr {$y - $w / 2.0}] [expr {$x + 0.16}] [expr {$y + $w / 2.0}]
                    } else {
                        v1 $x $y
                    }
                    lappend xs $x
                }
                incr k
            }
        }
    }
    track $y $w $col $xs
}

# gate stubs of the listed devices whose gate is net, up to a met2 track at y
proc gt {net y w col devs} {
    global D
    set xs {}
    foreach n $devs {
        if {$D($n,g) ne $net} continue
        set x $D($n,gx)
        vw metal1 $x [expr {$D($n,gy1) - 0.1}] $y 0.3
        v1 $x $y
        lappend xs $x
    }
    track $y $w $col $xs
}

proc track {y w col xs} {
    global C
    if {$col ne ""} {
        lappend xs [lindex $C($col) 0]
        tapcol $col $y $w
    }
    if {[llength $xs] == 0} {error "track at $y joins nothing"}
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    hw metal2 $y $x0 $x1 [expr {max($w, 0.26)}]
    return [list $x0 $x1]
}

# tracks of a symmetric pair drawn over the same span, so that both carry the same wire and neighbours
proc even {w args} {
    set a {}
    set b {}
    foreach {y span} $args {lappend a [lindex $span 0]; lappend b [lindex $span 1]}
    set a [tcl::mathfunc::min {*}$a]
    set b [tcl::mathfunc::max {*}$b]
    foreach {y span} $args {hw metal2 $y $a $b [expr {max($w, 0.26)}]}
}

# quiet met2 track tied to a supply column, beside a pair whose other member has a supply neighbour
proc shield {net y w x1} {
    track $y $w $net [list $x1]
}

# ring ties of a band on one met2 rail
proc rail {w col devs {xs {}}} {
    global D
    set y [expr {$D([lindex $devs 0],y0) + 0.46 - $w / 2.0}]
    foreach n $devs {lappend xs [expr {$D($n,x0) + 0.5}] [expr {$D($n,x1) - 0.5}]}
    track $y $w $col $xs
}

# supply stripes dropped onto the ring tie (only where no gate contacts sit at the bottom)
proc down {name par} {
    global D
    set k0 [expr {$par eq "e" ? 0 : 1}]
    set k 0
    foreach x $D($name,sx) {
        if {$k % 2 == $k0} {
            rect metal1 [expr {$x - 0.115}] [expr {$D($name,y0) + 0.3}] [expr {$x + 0.115}] [expr {$D($name,sy0) + 0.1}]
        }
        incr k
    }
}

# gate bar tied to the first stripe (diodes and dummies)
proc gshort {name} {
    global D
    set x [lindex $D($name,sx) 0]
    rect metal1 [expr {$x - 0.115}] [expr {$D($name,sy1) - 0.2}] [expr {max($D($name,bx0) + 0.1, $x + 0.17)}] $D($name,gy1)
}

proc place_row {x y gap specs} {
    global D
    foreach spec $specs {
        dev {*}[lrange $spec 0 4] $x $y {*}[lrange $spec 5 7]
        set x [expr {$D([lindex $spec 0],x1) + $gap}]
    }
    return $x
}

proc rowtop {devs} {
    global D
    set t {}
    foreach n $devs {lappend t $D($n,y1)}
    return [tcl::mathfunc::max {*}$t]
}

proc devnames {specs} {
    set r {}
    foreach s $specs {lappend r [lindex $s 0]}
    return $r
}

proc bridge {a b y w} {
    global C
    set span [track $y $w $a [list [lindex $C($b) 0]]]
    tapcol $b $y $w
    return $span
}

proc well {devs} {
    global D
    set xs {}
    set ys {}
    foreach n $devs {lappend xs $D($n,x0) $D($n,x1); lappend ys $D($n,y0) $D($n,y1)}
    rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# regulator, nmos row below pmos row, matched pairs in common centroid; local columns on its west side
proc regulator {kind s X Y sense ref out bias} {
    global D
    set k 0
    foreach n {a b c o k sn} {
        defcol $s.$n [expr {$X + 1.0 + 1.2 * $k}] 0.5
        incr k
    }
    set x0 [expr {$X + 8.4}]
    set yn [expr {$Y + 2.0}]
    if {$kind eq "p"} {
        set k ${s}_pk
        set nm [list \
            [list ${s}ks nfet_01v8 2 1 1 $k vss $bias] \
            [list ${s}t nfet_01v8 2 4 8 vss ${s}_t $bias] \
            [list ${s}i1a nfet_01v8 0.5 3 1 ${s}_t ${s}_a $sense] \
            [list ${s}i2a nfet_01v8 0.5 3 1 ${s}_t ${s}_b $ref] \
            [list ${s}i2b nfet_01v8 0.5 3 1 ${s}_t ${s}_b $ref] \
            [list ${s}i1b nfet_01v8 0.5 3 1 ${s}_t ${s}_a $sense] \
            [list ${s}mc nfet_01v8 1.5 4.5 1 ${s}_c vss ${s}_c] \
            [list ${s}mo nfet_01v8 1.5 4.5 1 $out vss ${s}_c]]
        set pm [list \
            [list ${s}la1 pfet_01v8_lvt 0.5 6 1 ${s}_a vdd ${s}_a] \
            [list ${s}lb1 pfet_01v8_lvt 0.5 6 1 ${s}_b vdd ${s}_b] \
            [list ${s}lb2 pfet_01v8_lvt 0.5 6 1 ${s}_b vdd ${s}_b] \
            [list ${s}la2 pfet_01v8_lvt 0.5 6 1 ${s}_a vdd ${s}_a] \
            [list ${s}ma1 pfet_01v8_lvt 0.5 3 1 ${s}_c vdd ${s}_a] \
            [list ${s}mb1 pfet_01v8_lvt 0.5 3 1 ${s}_m vdd ${s}_b] \
            [list ${s}mb2 pfet_01v8_lvt 0.5 3 1 ${s}_m vdd ${s}_b] \
            [list ${s}ma2 pfet_01v8_lvt 0.5 3 1 ${s}_c vdd ${s}_a] \
            [list ${s}mk pfet_01v8_lvt 0.5 6 4 ${s}_m $out $k] \
            [list ${s}kd pfet_01v8_lvt 1.5 0.5 1 $k vdd $k] \
            [list ${s}kc pfet_01v8 10 6 2 vdd vdd $k]]
    } else {
        set k ${s}_nk
        set nm [list \
            [list ${s}la1 nfet_01v8 1 6 2 ${s}_a vss ${s}_a] \
            [list ${s}lb1 nfet_01v8 1 6 2 ${s}_b vss ${s}_b] \
            [list ${s}lb2 nfet_01v8 1 6 2 ${s}_b vss ${s}_b] \
            [list ${s}la2 nfet_01v8 1 6 2 ${s}_a vss ${s}_a] \
            [list ${s}ma1 nfet_01v8 1 4.5 2 ${s}_c vss ${s}_a] \
            [list ${s}mo1 nfet_01v8 1 4.5 2 ${s}_m vss ${s}_b] \
            [list ${s}mo2 nfet_01v8 1 4.5 2 ${s}_m vss ${s}_b] \
            [list ${s}ma2 nfet_01v8 1 4.5 2 ${s}_c vss ${s}_a] \
            [list ${s}mk nfet_01v8 0.5 4.5 2 ${s}_m $out $k] \
            [list ${s}kd nfet_01v8 6 0.42 1 $k vss $k] \
            [list ${s}kc nfet_01v8 10 6 2 vss vss $k]]
        set pm [list \
            [list ${s}ks pfet_01v8_lvt 2 1 1 $k vdd $bias] \
            [list ${s}t pfet_01v8_lvt 2 4 12 vdd ${s}_t $bias] \
            [list ${s}i1a pfet_01v8_lvt 0.5 5 2 ${s}_t ${s}_a $sense] \
            [list ${s}i2a pfet_01v8_lvt 0.5 5 2 ${s}_t ${s}_b $ref] \
            [list ${s}i2b pfet_01v8_lvt 0.5 5 2 ${s}_t ${s}_b $ref] \
            [list ${s}i1b pfet_01v8_lvt 0.5 5 2 ${s}_t ${s}_a $sense] \
            [list ${s}mc1 pfet_01v8_lvt 1 4.5 1 ${s}_c vdd ${s}_c] \
            [list ${s}mp1 pfet_01v8_lvt 1 4.5 1 $out vdd ${s}_c] \
            [list ${s}mp2 pfet_01v8_lvt 1 4.5 1 $out vdd ${s}_c] \
            [list ${s}mc2 pfet_01v8_lvt 1 4.5 1 ${s}_c vdd ${s}_c]]
    }
    set xn [place_row $x0 $yn 0.8 $nm]
    set n [devnames $nm]
    set ytn [rowtop $n]
    set yp [expr {$ytn + 3.9}]
    set xp [place_row $x0 $yp 0.8 $pm]
    set p [devnames $pm]
    set ytp [rowtop $p]
    set xe [expr {max($xn, $xp) + 0.2}]
    well $p
    foreach d [concat $n $p] {
        if {$D($d,o) in {vss vdd}} {down $d o}
        if {$D($d,e) in {vss vdd}} {down $d e}
        if {$D($d,g) eq $D($d,e)} {gshort $d}
    }
    rail 1 vss $n [list $X $xe]
    rail 1 vdd $p [list $X $xe]

    if {$kind eq "p"} {
        set b [expr {$yn + 1.24}]
        sd $k $b 0.26 $s.k $n
        sd ${s}_t $b 0.26 "" $n
        sd ${s}_a [expr {$yn + 1.9}] 0.26 $s.a $n
        sd ${s}_b [expr {$yn + 2.5}] 0.26 $s.b $n
        sd ${s}_c [expr {$yn + 3.1}] 0.26 $s.c $n
        sd $out [expr {$yn + 3.7}] 0.26 $s.o $n
        set g [expr {$ytn + 0.8}]
        gt $bias $g 0.3 "" $n
        track $g 0.3 "" [list $X $xe]
        gt $ref [expr {$g + 0.7}] 0.3 "" $n
        track [expr {$g + 0.7}] 0.3 "" [list $X $xe]
        gt $sense [expr {$g + 1.4}] 0.3 $s.sn $n
        gt ${s}_c [expr {$g + 2.1}] 0.3 $s.c $n
        sd ${s}_a [expr {$yp + 1.3}] 0.26 $s.a $p
        sd ${s}_b [expr {$yp + 1.9}] 0.26 $s.b $p
        sd ${s}_c [expr {$yp + 2.5}] 0.26 $s.c $p
        sd ${s}_m [expr {$yp + 3.1}] 0.26 "" $p
        sd $out [expr {$yp + 3.7}] 0.26 $s.o $p
        set g [expr {$ytp + 0.8}]
        gt ${s}_a $g 0.3 $s.a $p
        gt ${s}_b [expr {$g + 0.7}] 0.3 $s.b $p
        gt $k [expr {$g + 1.4}] 0.3 $s.k $p
    } else {
        sd ${s}_a [expr {$yn + 1.3}] 0.26 $s.a $n
        sd ${s}_b [expr {$yn + 1.9}] 0.26 $s.b $n
        sd ${s}_c [expr {$yn + 2.5}] 0.26 $s.c $n
        sd ${s}_m [expr {$yn + 3.1}] 0.26 "" $n
        sd $out [expr {$yn + 3.7}] 0.26 $s.o $n
        set g [expr {$ytn + 0.8}]
        gt ${s}_a $g 0.3 $s.a $n
        gt ${s}_b [expr {$g + 0.7}] 0.3 $s.b $n
        gt $k [expr {$g + 1.4}] 0.3 $s.k $n
        set b [expr {$yp + 1.24}]
        sd $k $b 0.26 $s.k $p
        sd ${s}_t $b 0.26 "" $p
        sd ${s}_a [expr {$yp + 1.9}] 0.26 $s.a $p
        sd ${s}_b [expr {$yp + 2.5}] 0.26 $s.b $p
        sd ${s}_c [expr {$yp + 3.1}] 0.26 $s.c $p
        sd $out [expr {$yp + 3.7}] 0.26 $s.o $p
        set g [expr {$ytp + 0.8}]
        gt $bias $g 0.3 "" $p
        track $g 0.3 "" [list $X $xe]
        gt $ref [expr {$g + 0.7}] 0.3 "" $p
        track [expr {$g + 0.7}] 0.3 "" [list $X $xe]
        gt $sense [expr {$g + 1.4}] 0.3 $s.sn $p
        gt ${s}_c [expr {$g + 2.1}] 0.3 $s.c $p
    }
    return [list $xe [expr {$ytp + 3.0}] $yn [expr {$ytn + 0.8}] $yp [expr {$ytp + 0.8}]]
}

# bottom of a row whose rail of width w clears a track at y
proc above {y w} {return [expr {$y + 0.5 + $w - 0.46}]}

# west columns; the ones that reach the north or south edge sit 2.8 apart so that their pads clear each other,
# and chop and chopb share x with vbp and vrefp, which only run north of them. Each pair is mirrored about
# its own centre with quiet bias columns outside it, so that both members see the same neighbours. The
# quiet column beside ob stands for vsink beside oa and is tied to the vss shields it crosses.
set x 1.5
foreach {n w} {vss 2 vdd 2} {defcol $n $x $w; set x [expr {$x + 3.0}]}
set x 7.0
foreach {n w} {vbp 0.5 fp 1.2 vrefp 0.5 fn 1.2 vbrn 0.5 da 1.2 dump 1.2 db 1.2 vsink 0.5 oa 0.5 vrefn 0.5
    gcp 0.5 gcn 0.5 vbrp 0.5 ob 0.5 quiet 0.5 gr 0.5 pg1 0.5 pg2 0.5} {
    defcol $n $x $w
    set x [expr {$x + 1.4}]
}
defcol chop [lindex $C(vbp) 0] 0.5
defcol chopb [lindex $C(vrefp) 0] 0.5
set xd [expr {$x + 0.4}]

# columns east of the nmos, logic and cascode rows, which end near x = 181; the sink side mirrored about its centre
set x 184.5
foreach {n w p} {vctrlp 1.2 1.8 vctrln 1.2 1.8 qp 1.2 1.8 qn 1.2 1.8 dx 1.2 1.8 ox 0.5 1.6
    gkp 0.5 1.6 gkn 0.5 1.6 oy 0.5 1.6 dy 1.2 1.8 pg1b 0.5 1.6 pg2b 0.5 1.6} {
    defcol $n $x $w
    set x [expr {$x + $p}]
}

# regn pair, side by side in one orientation; the area east of them is kept empty for larger regulator devices
set r [regulator n rx $xd 3.0 dx vrefn ox vbrp]
set rxe [lindex $r 0]
set s [regulator n ry $rxe 3.0 dy vrefn oy vbrp]
set rye [lindex $s 0]
track [lindex $r 5] 0.3 vbrp [list $xd]
track [expr {[lindex $r 5] + 0.7}] 0.3 vrefn [list $xd]

# regulator exits, each pair over one span between quiet tracks
set y [lindex $r 1]
set ox [bridge rx.o ox [expr {$y + 1.3}] 0.4]
set dx [bridge rx.sn dx [expr {$y + 2.0}] 0.4]
set dy [bridge ry.sn dy [expr {$y + 2.7}] 0.4]
set oy [bridge ry.o oy [expr {$y + 3.4}] 0.4]
even 0.4 [expr {$y + 1.3}] $ox [expr {$y + 3.4}] $oy
even 0.4 [expr {$y + 2.0}] $dx [expr {$y + 2.7}] $dy
set xs [expr {max([lindex $oy 1], [lindex $dy 1])}]
shield vss [expr {$y + 0.6}] 0.4 $xs
shield vss [expr {$y + 4.1}] 0.4 $xs
set rntop [expr {$y + 4.1}]

# nmos row: sinks x and y in common centroid between shorted dummies, then the sink choppers and the nmos
# cascodes, each pair in common centroid between shorted dummies
set y [above $rntop 2]
set specs [list [list xyd0 nfet_01v8 0.5 10 2 vss vss vss]]
set k 0
foreach u {x y y x x y y x y x x y y x x y} {
    lappend specs [list xy$k nfet_01v8 0.5 10 2 vss d$u vsink]
    incr k
}
lappend specs [list xyd1 nfet_01v8 0.5 10 2 vss vss vss]
set x [place_row $xd $y 0.8 $specs]
set n3 [devnames $specs]
foreach d $n3 {down $d e}
foreach d {xyd0 xyd1} {down $d o; gshort $d}
set specs {
    {nd0 nfet_01v8 0.15 10 1 vss vss vss}
    {xxp1 nfet_01v8 0.15 10 1 dx qp pg2b}
    {xxn1 nfet_01v8 0.15 10 1 dx qn pg1b}
    {xxn2 nfet_01v8 0.15 10 1 dx qn pg1b}
    {xxp2 nfet_01v8 0.15 10 1 dx qp pg2b}
    {xyn1 nfet_01v8 0.15 10 1 dy qn pg2b}
    {xyp1 nfet_01v8 0.15 10 1 dy qp pg1b}
    {xyp2 nfet_01v8 0.15 10 1 dy qp pg1b}
    {xyn2 nfet_01v8 0.15 10 1 dy qn pg2b}
    {nd1 nfet_01v8 0.15 10 1 vss vss vss}
}
set x [place_row [expr {$x + 2.0}] $y 0.8 $specs]
set n2 [devnames $specs]
set specs {
    {nd2 nfet_01v8 0.5 20 2 vss vss vss}
    {kp1 nfet_01v8 0.5 20 8 qp vctrlp gkp}
    {kn1 nfet_01v8 0.5 20 8 qn vctrln gkn}
    {kn2 nfet_01v8 0.5 20 8 qn vctrln gkn}
    {kp2 nfet_01v8 0.5 20 8 qp vctrlp gkp}
    {nd3 nfet_01v8 0.5 20 2 vss vss vss}
}
place_row [expr {$x + 2.0}] $y 0.8 $specs
set n1 [devnames $specs]
set nr [concat $n3 $n2 $n1]
foreach d {nd0 nd1 nd2 nd3} {down $d e; down $d o; gshort $d}
rail 2 vss $nr

# drain tracks in mirror order, each pair over one span
set k 0
foreach net {vctrlp qp dx dy qn vctrln} {
    set at($net) [expr {$y + 1.9 + 1.3 * $k}]
    set span($net) [sd $net $at($net) 1.0 $net $nr]
    incr k
}
foreach {a b} {vctrlp vctrln qp qn dx dy} {even 1.0 $at($a) $span($a) $at($b) $span($b)}
set vcny $at(vctrln)

# quiet track over vctrln as far from it as the rail under vctrlp
shield vss [expr {$at(vctrln) + 2.44}] 1.0 [lindex $span(vctrlp) 1]
set g [expr {[rowtop $nr] + 0.9}]
gt vsink $g 0.4 vsink $nr
gt pg2b [expr {$g + 0.7}] 0.4 pg2b $nr
gt pg1b [expr {$g + 1.4}] 0.4 pg1b $nr
set kp [gt gkp [expr {$g + 2.8}] 0.4 gkp $nr]
set kn [gt gkn [expr {$g + 3.5}] 0.4 gkn $nr]
even 0.4 [expr {$g + 2.8}] $kp [expr {$g + 3.5}] $kn

# the cascode gates between quiet tracks, away from the sink chopper gates
set xs [expr {max([lindex $kp 1], [lindex $kn 1])}]
shield vss [expr {$g + 2.1}] 0.4 $xs
shield vss [expr {$g + 4.2}] 0.4 $xs
set yn4 [above [expr {$g + 4.2}] 1]

# phase logic, one stage per output; each stage's pmos sits over its nmos with the output column after it
set stages {
    {{n1b pfet_01v8 0.15 2 1 n1a vdd p2d} {n1a pfet_01v8 0.15 2 1 n1a p1 chopb}}
    {{n1c nfet_01v8 0.15 0.65 1 p1 vss chopb} {n1d nfet_01v8 0.15 0.65 1 p1 vss p2d}} p1
    {{i1p pfet_01v8 0.15 4 1 vdd p1x p1}} {{i1n nfet_01v8 0.15 2 1 vss p1x p1}} p1x
    {{i2p pfet_01v8 0.15 12 1 vdd p1d p1x}} {{i2n nfet_01v8 0.15 6 1 vss p1d p1x}} p1d
    {{i3p pfet_01v8 0.15 16 1 vdd p1bd p1d}} {{i3n nfet_01v8 0.15 8 1 vss p1bd p1d}} p1bd
    {{d1p pfet_01v8 0.15 16 1 vdd pg1 p1x}} {{d1n nfet_01v8 0.15 8 1 vss pg1 p1x}} pg1
    {{d3p pfet_01v8 0.15 4 1 vdd pg1b p1d}} {{d3n nfet_01v8 0.15 2 1 vss pg1b p1d}} pg1b
    {{n2b pfet_01v8 0.15 2 1 n2a vdd p1d} {n2a pfet_01v8 0.15 2 1 n2a p2 chop}}
    {{n2c nfet_01v8 0.15 0.65 1 p2 vss chop} {n2d nfet_01v8 0.15 0.65 1 p2 vss p1d}} p2
    {{i4p pfet_01v8 0.15 4 1 vdd p2x p2}} {{i4n nfet_01v8 0.15 2 1 vss p2x p2}} p2x
    {{i5p pfet_01v8 0.15 12 1 vdd p2d p2x}} {{i5n nfet_01v8 0.15 6 1 vss p2d p2x}} p2d
    {{i6p pfet_01v8 0.15 16 1 vdd p2bd p2d}} {{i6n nfet_01v8 0.15 8 1 vss p2bd p2d}} p2bd
    {{d2p pfet_01v8 0.15 16 1 vdd pg2 p2x}} {{d2n nfet_01v8 0.15 8 1 vss pg2 p2x}} pg2
    {{d4p pfet_01v8 0.15 4 1 vdd pg2b p2d}} {{d4n nfet_01v8 0.15 2 1 vss pg2b p2d}} pg2b
}

proc phases {g devs nets} {
    global C
    set k 0
    foreach net $nets {
        set col [expr {[info exists C(m.$net)] ? "m.$net" : $net}]
        set y($net) [expr {$g + 0.7 * $k}]
        set span($net) [gt $net $y($net) 0.3 $col $devs]
        incr k
    }
    foreach {a b} {chop chopb p1d p2d p1bd p2bd} {
        if {[info exists y($a)]} {even 0.3 $y($a) $span($a) $y($b) $span($b)}
    }
}

# hand-over tracks in mirror order, outer pair and inner pair each over one span
proc pairs {y0 devs nets} {
    set k 0
    foreach net $nets {
        set y($k) [expr {$y0 + 1.5 + 0.7 * $k}]
        set span($k) [sd $net $y($k) 0.4 $net $devs]
        incr k
    }
    even 0.4 $y(0) $span(0) $y(3) $span(3)
    even 0.4 $y(1) $span(1) $y(2) $span(2)
    return [expr {max([lindex $span(0) 1], [lindex $span(3) 1])}]
}

# hand-over switches, nmos halves
# hand-over switches in mirror order, a side against b side, so that each regulator output sees its twin
set ln {
    {ta1n nfet_01v8_lvt 0.15 6 2 gcp oa p1d}
    {ta2n nfet_01v8_lvt 0.15 6 2 gcn oa p2d}
    {tb2n nfet_01v8_lvt 0.15 6 2 gcp ob p2d}
    {tb1n nfet_01v8_lvt 0.15 6 2 gcn ob p1d}
}
set rn {
    {tx1n nfet_01v8_lvt 0.15 4 2 gkp ox p1d}
    {tx2n nfet_01v8_lvt 0.15 4 2 gkn ox p2d}
    {ty2n nfet_01v8_lvt 0.15 4 2 gkp oy p2d}
    {ty1n nfet_01v8_lvt 0.15 4 2 gkn oy p1d}
}
set x [place_row $xd $yn4 0.8 $ln]
set x [expr {$x + 2.0}]
set sx {}
set n4 [devnames $ln]
foreach {ps ns out} $stages {
    lappend sx $x
    set e [place_row $x $yn4 0.8 $ns]
    lappend n4 {*}[devnames $ns]
    defcol m.$out [expr {$e}] 0.4
    set x [expr {$e + 0.8}]
}
# the sink side switches sit near the east columns, so that their long tracks do not run beside the sink
# chopper gate bridges
set x [expr {max($x + 1.2, [lindex $C(vctrlp) 0] - 26.0)}]
place_row $x $yn4 0.8 $rn
lappend n4 {*}[devnames $rn]
set ln [devnames $ln]
set rn [devnames $rn]
foreach d $n4 {if {$D($d,o) eq "vss"} {down $d o}; if {$D($d,e) eq "vss"} {down $d e}}
rail 1 vss $n4
foreach {y0 devs nets} [list $yn4 $ln {oa gcp gcn ob} $yn4 $rn {ox gkp gkn oy}] {set e [pairs $y0 $devs $nets]}

# quiet track over the hand-over tracks as far from them as the rail under them
shield vss [expr {$yn4 + 5.14}] 1.0 $e
tapcol quiet [expr {$yn4 + 5.14}] 1.0
foreach {ps ns out} $stages {sd $out [expr {$yn4 + 1.04}] 0.26 m.$out [devnames $ns]}
set g [expr {[rowtop $n4] + 0.9}]

# phase gates in mirror order, each pair over one span
phases $g $n4 {chop p1d p2d chopb}
gt p1 [expr {$g + 2.8}] 0.3 m.p1 $n4
gt p2 [expr {$g + 2.8}] 0.3 m.p2 $n4
gt p1x [expr {$g + 3.5}] 0.3 m.p1x $n4
gt p2x [expr {$g + 3.5}] 0.3 m.p2x $n4

# the switch gate bridges of both phases run the same length between quiet neighbours, a shield under
# them and the rail of the next row over them
set a [bridge m.pg1b pg1b [expr {$g + 4.9}] 0.3]
set b [bridge m.pg2b pg2b [expr {$g + 5.6}] 0.3]
even 0.3 [expr {$g + 4.9}] $a [expr {$g + 5.6}] $b
shield vss [expr {$g + 4.2}] 0.4 [expr {max([lindex $a 1], [lindex $b 1])}]
set yp4 [above [expr {$g + 5.6}] 1]

# hand-over switches, pmos halves, and the pmos of the phase logic
set lp {
    {ta1p pfet_01v8_lvt 0.35 8 2 gcp oa p1bd}
    {ta2p pfet_01v8_lvt 0.35 8 2 gcn oa p2bd}
    {tb2p pfet_01v8_lvt 0.35 8 2 gcp ob p2bd}
    {tb1p pfet_01v8_lvt 0.35 8 2 gcn ob p1bd}
}
set rp {
    {tx1p pfet_01v8_lvt 0.35 10 4 gkp ox p1bd}
    {tx2p pfet_01v8_lvt 0.35 10 4 gkn ox p2bd}
    {ty2p pfet_01v8_lvt 0.35 10 4 gkp oy p2bd}
    {ty1p pfet_01v8_lvt 0.35 10 4 gkn oy p1bd}
}
place_row $xd $yp4 0.8 $lp
set p4 [devnames $lp]
foreach {ps ns out} $stages x $sx {
    place_row $x $yp4 0.8 $ps
    lappend p4 {*}[devnames $ps]
}
place_row [expr {max($x, $D([lindex $rn 0],x0))}] $yp4 0.8 $rp
set lp [devnames $lp]
set rp [devnames $rp]
lappend p4 {*}$rp
well $p4
foreach d $p4 {if {$D($d,o) eq "vdd"} {down $d o}; if {$D($d,e) eq "vdd"} {down $d e}}
rail 1 vdd $p4 [list [lindex $C(oy) 0]]
# inner pair reversed against the nmos half, so that each output lies once beside either cascode gate
foreach {y0 devs nets} [list $yp4 $lp {oa gcn gcp ob} $yp4 $rp {ox gkn gkp oy}] {set e [pairs $y0 $devs $nets]}
shield vdd [expr {$yp4 + 5.14}] 1.0 $e
foreach {ps ns out} $stages {sd $out [expr {$yp4 + 1.3}] 0.26 m.$out [devnames $ps]}
sd n1a [expr {$yp4 + 1.9}] 0.26 "" {n1b n1a}
sd n2a [expr {$yp4 + 1.9}] 0.26 "" {n2b n2a}
set g [expr {[rowtop $p4] + 0.9}]
phases $g $p4 {chop p1d p1bd p2bd p2d chopb}
gt p1 [expr {$g + 4.2}] 0.3 m.p1 $p4
gt p2 [expr {$g + 4.2}] 0.3 m.p2 $p4
gt p1x [expr {$g + 4.9}] 0.3 m.p1x $p4
gt p2x [expr {$g + 4.9}] 0.3 m.p2x $p4
set a [bridge m.pg1 pg1 [expr {$g + 6.3}] 0.3]
set b [bridge m.pg2 pg2 [expr {$g + 7.0}] 0.3]
even 0.3 [expr {$g + 6.3}] $a [expr {$g + 7.0}] $b
shield vdd [expr {$g + 5.6}] 0.4 [expr {max([lindex $a 1], [lindex $b 1])}]
set yp3 [above [expr {$g + 7.0}] 1]

# pmos row: source choppers, each side a common-centroid pair, the dump bias, the pmos cascodes in common centroid
# and the dump cascode; shorted dummies close the groups, and the dump cascode closes the cascode group
set specs {
    {pd0 pfet_01v8 0.15 15 2 vdd vdd vdd}
    {ap1 pfet_01v8 0.15 15 4 da fp pg2}
    {an1 pfet_01v8 0.15 15 4 da fn pg1}
    {an2 pfet_01v8 0.15 15 4 da fn pg1}
    {ap2 pfet_01v8 0.15 15 4 da fp pg2}
    {bn1 pfet_01v8 0.15 15 4 db fn pg2}
    {bp1 pfet_01v8 0.15 15 4 db fp pg1}
    {bp2 pfet_01v8 0.15 15 4 db fp pg1}
    {bn2 pfet_01v8 0.15 15 4 db fn pg2}
    {pd1 pfet_01v8 0.15 15 2 vdd vdd vdd}
    {rf pfet_01v8_lvt 2 10 4 vdd dump vbrp}
    {pd2 pfet_01v8 0.18 25 2 vdd vdd vdd}
    {cp1 pfet_01v8 0.18 25 16 fp vctrlp gcp}
    {cn1 pfet_01v8 0.18 25 16 fn vctrln gcn}
    {cn2 pfet_01v8 0.18 25 16 fn vctrln gcn}
    {cp2 pfet_01v8 0.18 25 16 fp vctrlp gcp}
    {rc pfet_01v8 0.18 25 32 dump vss gr}
}
place_row [expr {$xd + 10}] $yp3 0.8 $specs
set pr [devnames $specs]
well $pr
down rf e
rail 1 vdd $pr

# fold node and drain tracks in mirror order with quiet tracks outside them, each pair over one span;
# the dummies' vdd track runs the whole row to part dump from vctrlp
set y $yp3
foreach {net step} {fp 1.9 da 1.3 db 1.3 fn 1.3 vss 1.94 dump 1.3 vdd 1.3 vctrlp 1.3 vctrln 1.3} {
    set y [expr {$y + $step}]
    set at($net) $y
    if {$net ne "vdd"} {set span($net) [sd $net $at($net) 1.0 $net $pr]}
}
foreach {a b} {fp fn da db vctrlp vctrln} {even 1.0 $at($a) $span($a) $at($b) $span($b)}
foreach d {pd0 pd1 pd2} {gshort $d}
sd vdd $at(vdd) 1.0 vdd {pd0 pd1 pd2}
track $at(vdd) 1.0 vdd [list [lindex $span(vctrlp) 1]]
shield vdd [expr {$at(vctrln) + 1.3}] 1.0 [lindex $span(vctrlp) 1]
set fpy $at(fp)
set fny $at(fn)
set vcpy $at(vctrlp)
set g [expr {[rowtop $pr] + 0.9}]
set a [gt pg1 $g 0.4 pg1 $pr]
set b [gt pg2 [expr {$g + 0.7}] 0.4 pg2 $pr]
even 0.4 $g $a [expr {$g + 0.7}] $b
shield vss [expr {$g - 0.7}] 0.4 [expr {max([lindex $a 1], [lindex $b 1])}]
set cp [gt gcp [expr {$g + 2.1}] 0.4 gcp $pr]
set cn [gt gcn [expr {$g + 2.8}] 0.4 gcn $pr]
even 0.4 [expr {$g + 2.1}] $cp [expr {$g + 2.8}] $cn

# the cascode gates between quiet tracks, away from the chopper gates and the dump cascode gate
set xs [expr {max([lindex $cp 1], [lindex $cn 1])}]
foreach k {1.4 3.5} {
    shield vss [expr {$g + $k}] 0.4 $xs
    tapcol quiet [expr {$g + $k}] 0.4
}
gt gr [expr {$g + 4.2}] 0.4 gr $pr
gt vbrp [expr {$g + 4.9}] 0.4 vbrp $pr
set y [above [expr {$g + 4.9}] 2]

# sources a and b in two rows of common-centroid units, the dump replica in the same units beside them
set rows {{a b b a a b b a} {b a a b b a a b}}
set p1 {}
foreach order $rows r {0 1} {
    set specs [list [list sd${r}2 pfet_01v8 1 20 2 vdd vdd vdd]]
    for {set k 0} {$k < 8} {incr k} {lappend specs [list r$r$k pfet_01v8 1 20 8 vdd dump vbp]}
    lappend specs [list sd${r}0 pfet_01v8 1 20 2 vdd vdd vdd]
    set k 0
    foreach u $order {
        lappend specs [list s$r$k pfet_01v8 1 20 8 vdd d$u vbp]
        incr k
    }
    lappend specs [list sd${r}1 pfet_01v8 1 20 2 vdd vdd vdd]
    place_row $xd $y 0.8 $specs
    set n [devnames $specs]
    lappend p1 {*}$n
    well $n
    foreach d $n {down $d e}
    foreach d [list sd${r}0 sd${r}1 sd${r}2] {down $d o; gshort $d}
    rail 2 vdd $n
    # da and db trade tracks in the second row, so that each lies once beside the rail and once beside dump
    set ya [expr {$y + 1.9}]
    set yb [expr {$y + 3.2}]
    if {$r == 1} {lassign [list $yb $ya] ya yb}
    sd da $ya 1.0 da $n
    sd db $yb 1.0 db $n
    sd dump [expr {$y + 4.5}] 1.0 dump $n
    if {$r == 0} {set dumpy [expr {$y + 4.5}]}
    set g [expr {[rowtop $n] + 0.9}]
    gt vbp $g 0.4 vbp $n
    set y [above $g 2]
}

# regulator exits
set e [expr {$g + 0.8}]
foreach {a b} {rr.sn dump rr.o gr - vss ra.o oa ra.sn da rb.sn db rb.o ob - vss} {
    lappend exits $a $b $e
    set e [expr {$e + 0.7}]
}
set y [expr {$e + 0.5}]

# regp trio for sources a and b and the replica, under an empty strip kept for larger regulator devices
set r [regulator p ra $xd $y da vrefp oa vbrn]
set s [regulator p rb [lindex $r 0] $y db vrefp ob vbrn]
set t [regulator p rr [lindex $s 0] $y dump vrefp gr vbrn]
set rre [lindex $t 0]
track [lindex $r 3] 0.3 vbrn [list $xd]
track [expr {[lindex $r 3] + 0.7}] 0.3 vrefp [list $xd]
foreach {a b e} $exits {
    if {$a ne "-"} {set span($b) [bridge $a $b $e 0.4]; set at($b) $e}
}
even 0.4 $at(oa) $span(oa) $at(ob) $span(ob)
even 0.4 $at(da) $span(da) $at(db) $span(db)
foreach {a b e} $exits {
    if {$a eq "-"} {
        shield vss $e 0.4 [expr {max([lindex $span(ob) 1], [lindex $span(db) 1])}]
        tapcol quiet $e 0.4
    }
}
set room 26.0
set ytop [expr {[lindex $r 1] + 1.0 + $room}]
set xs {}
foreach k [array names D *,x1] {lappend xs $D($k)}
set xr [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]

# pads
proc pad {name idx x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    box [i $x0] [i $y0] [i $x1] [i $y1]
    label $name center metal3
    port make $idx
}

proc stack {col y {a 0.9}} {
    global C
    set x [lindex $C($col) 0]
    tapcol $col $y $a
    v2a [expr {$x - $a / 2.0}] [expr {$y - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$y + $a / 2.0}]
    return $x
}

set ytop [expr {$ytop + 3.0}]
set yc [expr {$ytop - 1.2}]
set x [stack vdd $yc 1.8]
pad vdd 1 [expr {$x - 3.9}] [expr {$ytop - 2.4}] [expr {$x + 0.5}] $ytop
set x [stack vss 1.2 1.8]
pad vss 2 0 0 [expr {$x + 2.9}] 2.4
foreach {n k} {chop 3 chopb 4} {
    set x [stack $n 1.2]
    pad $n $k [expr {$x - 1.2}] 0 [expr {$x + 1.2}] 2.4
}
foreach {n k y} [list fp 5 $fpy fn 6 $fny dump 7 $dumpy] {
    set x [stack $n $y 1.0]
    pad $n $k 0 [expr {$y - 1.2}] [expr {$x + 1.0}] [expr {$y + 1.2}]
}
foreach {n k y} [list vctrlp 8 $vcpy vctrln 9 $vcny] {
    set x [stack $n $y 1.0]
    pad $n $k [expr {$x - 1.0}] [expr {$y - 1.2}] $xr [expr {$y + 1.2}]
}
foreach {n k} {vsink 10 vbp 11 vrefp 12 vrefn 13 vbrn 14 vbrp 15} {
    set x [stack $n $yc]
    pad $n $k [expr {$x - 1.2}] [expr {$ytop - 2.4}] [expr {$x + 1.2}] $ytop
}

drawcols

select top cell
cellname delete (UNNAMED)
writeall force
quit -noprompt
