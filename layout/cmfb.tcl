file mkdir build/layout
cd build/layout
file delete -force cmfb.mag
drc off
load cmfb

# resistor lengths in um, one value per resistor
set length(rP) 330
set length(rN) 330
set length(r1) 130
set length(rZ) 238
set length(rm1) 11
set length(rm2) 11
set length(rsk) 5.5
set length(rHi) 54
set length(rLo) 54
set length(rpu) 17
set length(rpd) 12
set length(rrd) 5.5
set segment_limit 22

set pitch 0.5
set gap 0.6
set ports {vdd vss en vctrlp vctrln vtank icm vbp vbrp vsink}
set west {icm vbp vbrp}
set north {vctrlp vctrln vtank en vdd}
set south {vsink vss}

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# magic's internal unit is 5 nm
proc internal {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal1 up to the given metal
proc stack {x y top} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
    square metal2 $x $y 0.40
    if {$top >= 3} {
        square via2 $x $y 0.28
        square metal3 $x $y 0.40
    }
}

# shapes of a generated cell, in um about its origin
proc shapes {cell} {
    global shape_cache
    if {[info exists shape_cache($cell)]} {return $shape_cache($cell)}
    writeall force $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale 0.01
    set layer ""
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set shape_cache($cell) $found
    return $found
}

proc extent {found {skip {checkpaint}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $found {
        if {$layer in $skip} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc generate {device args} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $args {dict set p $key $value}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$p]
    box values 0 0 0 0
    return $cell
}

# rows are filled left to right; each item is placed once the channel heights are known
proc row {name kind {spacing 0.6}} {
    global rows row_kind row_items row_cursor row_spacing
    lappend rows $name
    set row_kind($name) $kind
    set row_items($name) {}
    set row_cursor($name) 0
    set row_spacing($name) $spacing
    uplevel #0 [list set current $name]
}

proc add {name cell found terminals straps} {
    global current row_items row_cursor row_spacing
    lassign [extent $found] x1 y1 x2 y2
    set origin [expr {$row_cursor($current) - $x1}]
    set row_cursor($current) [expr {$origin + $x2 + $row_spacing($current)}]
    lappend row_items($current) [list $name $cell $origin $y1 [expr {$y2 - $y1}] $terminals $straps]
}

# a transistor with one net per diffusion stripe, left to right
proc mos {name model w l nf gate stripes} {
    set cell [generate $model w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
    set found [shapes $cell]
    set contacts [dict get $found viali]
    set left [lindex [lsort -real -index 0 $contacts] 0 0]
    set ring {}; set rest {}
    foreach r $contacts {
        if {abs([lindex $r 0] - $left) < 0.001} {lappend ring $r} else {lappend rest $r}
    }
    set top [lindex [lsort -real -decreasing -index 1 $rest] 0 1]
    set pads {}; set diffusion {}
    foreach r $rest {
        if {abs([lindex $r 1] - $top) < 0.001} {lappend pads $r} else {lappend diffusion $r}
    }
    set pads [lsort -real -index 0 $pads]
    set diffusion [lsort -real -index 0 $diffusion]
    if {[llength $pads] != $nf || [llength $diffusion] != $nf + 1 || [llength $stripes] != $nf + 1} {
        error "$name: $nf fingers, [llength $pads] gate contacts, [llength $diffusion] stripes"
    }
    set body [expr {[string match pfet* $model] ? "vdd" : "vss"}]
    set terminals {}
    foreach r $diffusion net $stripes {
        lassign $r x1 y1 x2 y2
        lappend terminals [list $net down [expr {($x1 + $x2) / 2}] $y1]
    }
    set ring_x [expr {([lindex $ring 0 0] + [lindex $ring 0 2]) / 2}]
    set ring_y [lindex [lsort -real -index 1 $ring] 0 1]
    lappend terminals [list $body down $ring_x $ring_y]
    lassign [lindex $pads 0] px1 py1
    lassign [lindex $pads end] - - px2 py2
    set straps [list [list metal1 [expr {$px1 - 0.03}] [expr {$py1 - 0.03}] [expr {$px2 + 0.03}] [expr {$py2 + 0.03}]]]
    lappend terminals [list $gate up [expr {($px1 + $px2) / 2}] $py2]
    add $name $cell $found $terminals $straps
}

# a high-resistance poly resistor drawn as segments in series (or two in parallel)
proc res {name a b {parallel 0}} {
    global length segment_limit
    if {$parallel} {
        set count 2
        set piece $length($name)
    } else {
        set count [expr {int(ceil($length($name) / double($segment_limit)))}]
        set piece [grid [expr {$length($name) / double($count)}]]
    }
    set cell [generate res_high_po_0p35 l $piece nx $count guard 0]
    set found [shapes $cell]
    set upper {}; set lower {}
    foreach r [lsort -real -index 0 [dict get $found viali]] {
        if {[lindex $r 1] > 0} {lappend upper $r} else {lappend lower $r}
    }
    set straps {}
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$parallel} {
            set sides {upper lower}
        } else {
            set sides [expr {$i % 2 ? "upper" : "lower"}]
        }
        foreach side $sides {
            lassign [lindex [set $side] $i] x1 y1
            lassign [lindex [set $side] [expr {$i + 1}]] - - x2 y2
            lappend straps [list metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
        }
    }
    lassign [lindex $upper 0] x1 y1 x2 y2
    set terminals [list [list $a up [expr {($x1 + $x2) / 2}] $y2]]
    if {$parallel} {
        lassign [lindex $lower 0] x1 y1 x2 y2
        lappend terminals [list $b down [expr {($x1 + $x2) / 2}] $y1]
    } elseif {$count % 2} {
        lassign [lindex $lower end] x1 y1 x2 y2
        lappend terminals [list $b down [expr {($x1 + $x2) / 2}] $y1]
    } else {
        lassign [lindex $upper end] x1 y1 x2 y2
        lappend terminals [list $b up [expr {($x1 + $x2) / 2}] $y2]
    }
    add $name $cell $found $terminals $straps
}

# a mim capacitor; both plates are brought up beside the top edge of the bottom plate
proc mim {name w l top bottom} {
    set cell [generate cap_mim_m3_1 w $w l $l]
    set found [shapes $cell]
    lassign [lindex [dict get $found mimcapcontact] 0] cx1 cy1 cx2 cy2
    lassign [extent [dict create m [dict get $found metal3]]] mx1 my1 mx2 my2
    set tx [expr {$cx1 + 1.0}]
    set bx [expr {$mx2 - 0.6}]
    set via [expr {$my2 + 2.8}]
    # the top plate island keeps 1.5 um from the bottom plate (capm.2b, capm.11)
    set straps [list \
        [list metal4 [expr {$tx - 0.4}] [expr {$cy2 - 1.0}] [expr {$tx + 0.4}] [expr {$my2 + 2.3}]] \
        [list metal3 [expr {$tx - 0.5}] [expr {$my2 + 1.5}] [expr {$tx + 0.5}] [expr {$my2 + 3.2}]] \
        [list via3 [expr {$tx - 0.2}] [expr {$my2 + 1.8}] [expr {$tx + 0.2}] [expr {$my2 + 2.2}]] \
        [list metal3 [expr {$bx - 0.6}] [expr {$my2 - 0.2}] [expr {$bx + 0.6}] [expr {$my2 + 3.2}]] \
        [list stack $tx $via] \
        [list stack $bx $via]]
    set terminals [list [list $top up $tx $via] [list $bottom up $bx $via]]
    set found [dict create all [list [list $mx1 $my1 $mx2 [expr {$my2 + 3.2}]]]]
    add $name $cell $found $terminals $straps
}

# mim capacitors
row caps mim 2.0
mim cicm 30 30 icm vss
mim cZ 22 22 integcap vss
mim cP 8 8 followp sense
mim cN 8 8 follown sense
mim cHi 20 20 thi tankrep
mim cLo 20 20 tankrep tlo

# resistors, the sensing pair side by side
row resistors res 1.0
res rP followp sense
res rN follown sense
res r1 sa sb
res rZ integ integcap
res rm1 rm1 vss
res rm2 rm2 vss
res rsk rsk vss
res rrd rrd vss 1
res rHi thi tankrep
res rLo tankrep tlo
res rpu pu vss
res rpd pdn vsink

# enable, assist logic and switches
row logic nmos
mos enn nfet_01v8 0.5 0.15 1 en {vss enb}
mos offi nfet_01v8 0.42 1 1 enb {vss integ}
mos offs nfet_01v8 1 0.15 1 enb {vss vsink}
mos i1n nfet_01v8 0.5 0.15 1 lout {vss low}
mos hl nfet_01v8 0.42 0.15 1 enb {vss high}
mos i3n nfet_01v8 0.5 0.15 1 high {vss highb}
mos o1n nfet_01v8 0.5 0.15 1 low {vss idle}
mos o2n nfet_01v8 0.5 0.15 1 high {vss idle}
mos i4n nfet_01v8 0.5 0.15 1 idle {vss busy}
mos pu nfet_01v8 2 0.15 1 low {pu vbp}
mos so nfet_01v8 2 0.15 1 low {vss vsink}
mos ts nfet_01v8 4 0.15 1 idle {vss ts}
mos hn nfet_01v8 2 0.15 1 busy {rest integcap}

# folded cascode mirror, units in abba order between dummies
row fold nmos
mos m_dummy1 nfet_01v8 4 2 1 vss {vss vss}
mos m1a nfet_01v8 4 2 1 m1 {rm1 mc1}
mos m2a nfet_01v8 4 2 1 m1 {rm2 mc2}
mos m2b nfet_01v8 4 2 1 m1 {rm2 mc2}
mos m1b nfet_01v8 4 2 1 m1 {rm1 mc1}
mos m_dummy2 nfet_01v8 4 2 1 vss {vss vss}
mos mc_dummy1 nfet_01v8 4 0.5 1 vss {vss vss}
mos m1ca nfet_01v8 4 0.5 1 vcn {mc1 m1}
mos m2ca nfet_01v8 4 0.5 1 vcn {mc2 integ}
mos m2cb nfet_01v8 4 0.5 1 vcn {mc2 integ}
mos m1cb nfet_01v8 4 0.5 1 vcn {mc1 m1}
mos mc_dummy2 nfet_01v8 4 0.5 1 vss {vss vss}
mos ca nfet_01v8_lvt 1 0.5 1 sa {sb sa}
mos cb nfet_01v8_lvt 1 0.5 1 sb {sa sb}
mos sk nfet_01v8 4 1 2 integ {rsk vsink rsk}
mos rd nfet_01v8 4 1 4 rest {rrd rest rrd rest rrd}
mos d nfet_01v8 5 0.5 2 vsink {vss vsink vss}
mos vn nfet_01v8 1 4 1 vcn {vss vcn}

# icm mirror: tails, follower sinks and bias loads
row mirror nmos
mos t_dummy1 nfet_01v8 4 4 1 vss {vss vss}
mos t1 nfet_01v8 4 4 1 icm {ts sa}
mos t2 nfet_01v8 4 4 1 icm {ts sb}
mos t_dummy2 nfet_01v8 4 4 1 vss {vss vss}
mos bn nfet_01v8 4 2 1 icm {vss icm}
mos vs nfet_01v8 2 2 1 icm {vss vcp}
mos s_dummy1 nfet_01v8 2 2 1 vss {vss vss}
mos sP nfet_01v8 2 2 1 icm {vss followp}
mos sT nfet_01v8 2 2 1 icm {vss tankref}
mos sN nfet_01v8 2 2 1 icm {vss follown}
mos sR nfet_01v8 2 2 1 icm {vss tankrep}
mos s_dummy2 nfet_01v8 2 2 1 vss {vss vss}
mos loI nfet_01v8 0.6 2 1 icm {vss tlo}
mos lT nfet_01v8 0.8 2 1 icm {vss lt}
mos hT nfet_01v8 0.8 2 1 icm {vss ht}
mos i2n nfet_01v8 0.42 2 1 icm {vss high}

# native devices in one thick-oxide row: followers, input pair, comparators
row native nvt 1.0
mos f_dummy1 nfet_03v3_nvt 4 0.8 1 vss {vss vss}
mos fP nfet_03v3_nvt 4 0.8 1 vctrlp {followp vdd}
mos fT nfet_03v3_nvt 4 0.8 1 vtank {tankref vdd}
mos fN nfet_03v3_nvt 4 0.8 1 vctrln {follown vdd}
mos f_dummy2 nfet_03v3_nvt 4 0.8 1 vss {vss vss}
mos fR nfet_03v3_nvt 4 0.8 1 vtank {tankrep vdd}
mos a_dummy1 nfet_03v3_nvt 4 0.9 1 vss {vss vss}
mos a1a nfet_03v3_nvt 4 0.9 1 tankref {sa f1}
mos a2a nfet_03v3_nvt 4 0.9 1 sense {sb f2}
mos a2b nfet_03v3_nvt 4 0.9 1 sense {sb f2}
mos a1b nfet_03v3_nvt 4 0.9 1 tankref {sa f1}
mos a_dummy2 nfet_03v3_nvt 4 0.9 1 vss {vss vss}
mos lA nfet_03v3_nvt 4 0.9 1 sense {lt lod}
mos lB nfet_03v3_nvt 4 0.9 1 tlo {lt lout}
mos hA nfet_03v3_nvt 4 0.9 1 sense {ht hout}
mos hB nfet_03v3_nvt 4 0.9 1 thi {ht hod}

# fold sources and cascodes, units in abba order between dummies
row sources pmos
mos f_dummy3 pfet_01v8_lvt 4 4 1 vdd {vdd vdd}
mos f1a pfet_01v8_lvt 4 4 1 vbrp {vdd f1}
mos f2a pfet_01v8_lvt 4 4 1 vbrp {vdd f2}
mos f2b pfet_01v8_lvt 4 4 1 vbrp {vdd f2}
mos f1b pfet_01v8_lvt 4 4 1 vbrp {vdd f1}
mos f_dummy4 pfet_01v8_lvt 4 4 1 vdd {vdd vdd}
mos c_dummy1 pfet_01v8_lvt 4 0.5 1 vdd {vdd vdd}
mos c1a pfet_01v8_lvt 4 0.5 1 vcp {f1 m1}
mos c2a pfet_01v8_lvt 4 0.5 1 vcp {f2 integ}
mos c2b pfet_01v8_lvt 4 0.5 1 vcp {f2 integ}
mos c1b pfet_01v8_lvt 4 0.5 1 vcp {f1 m1}
mos c_dummy2 pfet_01v8_lvt 4 0.5 1 vdd {vdd vdd}
mos vp pfet_01v8_lvt 1 2 1 vcp {vdd vcp}
mos vq pfet_01v8_lvt 2 2 1 vbrp {vdd vcn}
mos fx pfet_01v8_lvt 4 2 1 vbrp {vdd vsink}
mos rs pfet_01v8_lvt 4 2 2 vbrp {vdd rest vdd}
mos hiI pfet_01v8_lvt 0.6 2 1 vbrp {vdd thi}

# sink feed, comparator loads and assist logic
row loads pmos
mos ff pfet_01v8 5 1 16 vbp {vdd vsink vdd vsink vdd vsink vdd vsink vdd vsink vdd vsink vdd vsink vdd vsink vdd}
mos lL pfet_01v8_lvt 1 1 1 lod {vdd lod}
mos lM pfet_01v8_lvt 1 1 1 lod {vdd lout}
mos hL pfet_01v8_lvt 1 1 1 hod {vdd hod}
mos hM pfet_01v8_lvt 1 1 1 hod {vdd hout}
mos lo pfet_01v8 0.42 1 1 en {vdd lout}
mos ho pfet_01v8 0.42 1 1 en {vdd hout}
mos enp pfet_01v8 1 0.15 1 en {vdd enb}
mos i1p pfet_01v8 1 0.15 1 lout {vdd low}
mos i2p pfet_01v8 1 0.15 1 hout {vdd high}
mos i3p pfet_01v8 1 0.15 1 high {vdd highb}
mos o1p pfet_01v8 2 0.15 1 low {vdd norx}
mos o2p pfet_01v8 2 0.15 1 high {norx idle}
mos i4p pfet_01v8 1 0.15 1 idle {vdd busy}
mos pd pfet_01v8 4 0.15 1 highb {vdd pdn}
mos hp pfet_01v8 2 0.15 1 idle {rest integcap}

# tracks in each half channel, one per net
foreach name $rows {
    foreach item $row_items($name) {
        foreach terminal [lindex $item 5] {
            lassign $terminal net side
            set half [list $name $side]
            if {![info exists tracks($half)]} {set tracks($half) {}}
            if {$net ni $tracks($half)} {lappend tracks($half) $net}
            if {![info exists halves($net)]} {set halves($net) {}}
            if {$half ni $halves($net)} {lappend halves($net) $half}
        }
    }
}

# rows from the bottom up, leaving room for the south pads
set left_edge 3.0
set y 3.0
foreach name $rows {
    set height 0
    foreach item $row_items($name) {set height [expr {max($height, [lindex $item 4])}]}
    set down [list $name down]
    if {[info exists tracks($down)]} {
        set count [llength $tracks($down)]
        set base [expr {$y + 1.2 + $count * $pitch}]
        foreach net $tracks($down) {
            set track_y([list $down $net]) [expr {$base - 1.0 - [lsearch $tracks($down) $net] * $pitch}]
        }
    } else {
        set base $y
    }
    set row_base($name) $base
    set top [expr {$base + $height}]
    set up [list $name up]
    set count 0
    if {[info exists tracks($up)]} {
        set count [llength $tracks($up)]
        foreach net $tracks($up) {
            set track_y([list $up $net]) [expr {$top + 1.0 + [lsearch $tracks($up) $net] * $pitch}]
        }
    }
    set y [expr {$top + 1.2 + $count * $pitch + 0.6}]
}
set top_edge [expr {$y + 3.0}]

# devices, straps and stubs
set right 0
foreach name $rows {
    set low 1e9; set high -1e9; set first 1e9; set last -1e9
    foreach item $row_items($name) {
        lassign $item instance cell origin bottom height terminals straps
        set x [expr {$left_edge + $origin}]
        set y [expr {$row_base($name) - $bottom}]
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
        identify x$instance
        set first [expr {min($first, $x + [lindex [extent [shapes $cell]] 0])}]
        set last [expr {max($last, $x + [lindex [extent [shapes $cell]] 2])}]
        foreach strap $straps {
            lassign $strap layer a b c d
            if {$layer eq "stack"} {
                stack [expr {$x + $a}] [expr {$y + $b}] 3
            } else {
                rect $layer [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
            }
        }
        foreach terminal $terminals {
            lassign $terminal net side tx ty
            set tx [expr {$x + $tx}]
            set ty [expr {$y + $ty}]
            set half [list $name $side]
            set t $track_y([list $half $net])
            if {$side eq "down"} {
                rect metal1 [expr {$tx - 0.13}] [expr {$t - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.05}]
            } else {
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.05}] [expr {$tx + 0.13}] [expr {$t + 0.16}]
            }
            square via1 $tx $t 0.26
            lappend track_x([list $half $net]) $tx
        }
    }
    if {$row_kind($name) eq "pmos"} {
        set height 0
        foreach item $row_items($name) {set height [expr {max($height, [lindex $item 4])}]}
        rect nwell $first $row_base($name) $last [expr {$row_base($name) + $height}]
    }
    set right [expr {max($right, $last)}]
}

# spines: west port nets on the left, every other shared net on the right
set spine_x(icm) 0.6
set spine_x(vbp) 1.2
set spine_x(vbrp) 1.8
set x [expr {$right + 1.5}]
foreach net [lsort [array names halves]] {
    if {$net in $ports} continue
    if {[llength $halves($net)] > 1} {
        set spine_x($net) $x
        set x [expr {$x + 0.6}]
    }
}
set x [expr {$x + 1.0}]
set previous 0
foreach net {vctrlp vctrln vtank en vsink vdd vss} {
    set width [expr {$net in {vdd vss} ? 4.4 : 2.2}]
    if {$previous > 0} {set x [expr {$x + $previous / 2 + $width / 2 + 0.6}]}
    set spine_x($net) $x
    set pad_width($net) $width
    set previous $width
}
set right_edge [expr {$x + $previous / 2}]

foreach key [array names track_x] {
    lassign $key half net
    set t $track_y($key)
    set xs $track_x($key)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$t - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$t + 0.15}]
    if {[info exists spine_x($net)]} {
        square via1 $spine_x($net) $t 0.26
        lappend spine_y($net) $t
    } elseif {[llength $xs] < 2} {
        puts "warning: $net has one terminal only"
    }
}

# port pads on met3, each on its own edge
set middle [expr {$row_base(resistors) + 12.0}]
set pad_y(icm) [expr {$middle - 4.0}]
set pad_y(vbp) $middle
set pad_y(vbrp) [expr {$middle + 4.0}]
foreach net $west {
    set pad_width($net) 2.2
    lappend spine_y($net) $pad_y($net)
}
foreach net $north {lappend spine_y($net) [expr {$top_edge - 1.1}]}
foreach net $south {lappend spine_y($net) 1.1}

foreach net [array names spine_x] {
    set ys [lsort -real $spine_y($net)]
    set half [expr {$net in {vdd vss} ? 0.3 : 0.15}]
    rect metal1 [expr {$spine_x($net) - $half}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$spine_x($net) + $half}] [expr {[lindex $ys end] + 0.2}]
}

proc pad {net x1 y1 x2 y2 x y} {
    set order {vdd vss en vctrlp vctrln vtank icm vbp vbrp vsink}
    stack $x $y 3
    rect metal3 $x1 $y1 $x2 $y2
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}
foreach net $west {
    set y $pad_y($net)
    pad $net 0 [expr {$y - 1.1}] 2.2 [expr {$y + 1.1}] $spine_x($net) $y
}
foreach net $north {
    set x $spine_x($net)
    set w [expr {$pad_width($net) / 2}]
    pad $net [expr {$x - $w}] [expr {$top_edge - 2.2}] [expr {$x + $w}] $top_edge $x [expr {$top_edge - 1.1}]
}
foreach net $south {
    set x $spine_x($net)
    set w [expr {$pad_width($net) / 2}]
    pad $net [expr {$x - $w}] 0 [expr {$x + $w}] 2.2 $x 1.1
}

select top cell
puts "cmfb bbox [box values]"
save cmfb
writeall force
quit -noprompt
