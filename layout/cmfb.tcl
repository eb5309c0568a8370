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
set segment_limit 15

set pitch 0.46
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
    lappend row_items($current) [list $name $cell $origin $y1 [expr {$y2 - $y1}] $terminals $straps \
        [expr {$origin + $x1}] [expr {$origin + $x2}]]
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

# a high-resistance poly resistor taking the given share of its length, drawn as an even
# number of segments in series so that both ends are on top; the parallel shape is two such
# pairs side by side (ends a b b a), for a width of 0.7 um
proc res {name a b {share 1} {shape series}} {
    global length segment_limit pieces
    set instance $name[incr pieces($name)]
    set drawn [expr {$length($name) * $share}]
    if {$shape eq "parallel"} {
        set count 4
        set piece [grid [expr {$drawn / 2.0}]]
    } else {
        set count [expr {2 * int(ceil($drawn / (2.0 * $segment_limit)))}]
        set piece [grid [expr {$drawn / double($count)}]]
    }
    set cell [generate res_high_po_0p35 l $piece nx $count guard 0]
    set found [shapes $cell]
    set upper {}; set lower {}
    foreach r [lsort -real -index 0 [dict get $found viali]] {
        if {[lindex $r 1] > 0} {lappend upper $r} else {lappend lower $r}
    }
    set straps {}
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$shape eq "parallel" && $i == 1} continue
        set side [expr {$i % 2 ? "upper" : "lower"}]
        lassign [lindex [set $side] $i] x1 y1
        lassign [lindex [set $side] [expr {$i + 1}]] - - x2 y2
        lappend straps [list metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
    }
    if {$shape eq "parallel"} {
        lassign [lindex $upper 1] x1 y1
        lassign [lindex $upper 2] - - x2 y2
        lappend straps [list metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
        set ends [list $a $b {} $a]
    } else {
        set ends [concat [list $a] [lrepeat [expr {$count - 2}] {}] [list $b]]
    }
    set terminals {}
    foreach r $upper net $ends {
        if {$net eq ""} continue
        lassign $r x1 y1 x2 y2
        lappend terminals [list $net up [expr {($x1 + $x2) / 2}] $y2]
    }
    add $instance $cell $found $terminals $straps
}

# a mim capacitor is drawn over the rows above its two taps, which carry both plates down to met1
proc mim {name w l top bottom} {
    global current mims row_cursor row_floor
    set cell [generate cap_mim_m3_1 w $w l $l]
    set found [shapes $cell]
    lassign [extent [dict create m [dict get $found metal3]]] mx1 my1 mx2 my2
    if {[info exists row_floor($current)]} {
        set row_cursor($current) [expr {max($row_cursor($current), $row_floor($current))}]
    }
    set start $row_cursor($current)
    set straps [list [list stack 0.5 0.5] [list stack 3.1 0.5]]
    set terminals [list [list $top down 0.5 0.45] [list $bottom down 3.1 0.45]]
    add $name {} [dict create all {{0 0 3.8 1.0}}] $terminals $straps
    set row_floor($current) [expr {$start + 1.5 + $mx2 - $mx1}]
    lappend mims [list $name $cell $current]
}

# resistors, the sensing pair split in abba order
row resistors res 1.0
res rP followp midp 0.5
res rN follown midn 0.5
res rN midn sense 0.5
res rP midp sense 0.5
res r1 sa sb
res rZ integ integcap
res rm1 rm1 vss
res rm2 rm2 vss
res rsk rsk vss
res rrd rrd vss 1 parallel
res rHi thi tankrep
res rLo tankrep tlo
res rpu pu vss
res rpd pdn vsink

# enable and assist logic, between the taps of the three larger capacitors
row bias nmos
mim cicm 30 30 icm vss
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
mim cZ 22 22 integcap vss
mim cHi 20 20 thi tankrep

# matched nmos groups, each in abba order between dummies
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
mos t_dummy1 nfet_01v8 2 4 1 vss {vss vss}
mos t1a nfet_01v8 2 4 1 icm {ts sa}
mos t2a nfet_01v8 2 4 1 icm {ts sb}
mos t2b nfet_01v8 2 4 1 icm {ts sb}
mos t1b nfet_01v8 2 4 1 icm {ts sa}
mos t_dummy2 nfet_01v8 2 4 1 vss {vss vss}

# follower sinks between dummies, bias loads and the sink gate
row sinks nmos
mos s_dummy1 nfet_01v8 2 2 1 vss {vss vss}
mos sP nfet_01v8 2 2 1 icm {vss followp}
mos sT nfet_01v8 2 2 1 icm {vss tankref}
mos sN nfet_01v8 2 2 1 icm {vss follown}
mos sR nfet_01v8 2 2 1 icm {vss tankrep}
mos s_dummy2 nfet_01v8 2 2 1 vss {vss vss}
mos bn nfet_01v8 4 2 1 icm {vss icm}
mos vs nfet_01v8 2 2 1 icm {vss vcp}
mos vn nfet_01v8 1 4 1 vcn {vss vcn}
mos loI nfet_01v8 0.6 2 1 icm {vss tlo}
mos lT nfet_01v8 0.8 2 1 icm {vss lt}
mos hT nfet_01v8 0.8 2 1 icm {vss ht}
mos i2n nfet_01v8 0.42 2 1 icm {vss high}
mos sk nfet_01v8 4 1 2 integ {rsk vsink rsk}
mos rd nfet_01v8 4 1 4 rest {rrd rest rrd rest rrd}
mos d nfet_01v8 5 0.5 2 vsink {vss vsink vss}
mos ca nfet_01v8_lvt 1 0.5 1 sa {sb sa}
mos cb nfet_01v8_lvt 1 0.5 1 sb {sa sb}

# native devices in one thick-oxide row: followers, input pair, comparators,
# between the taps of the three smaller capacitors
row native nvt 1.0
mim cLo 20 20 tankrep tlo
mos f_dummy1 nfet_03v3_nvt 4 0.8 1 vss {vss vss}
mos fP nfet_03v3_nvt 4 0.8 1 vctrlp {followp vdd}
mos fT nfet_03v3_nvt 4 0.8 1 vtank {tankref vdd}
mos fN nfet_03v3_nvt 4 0.8 1 vctrln {follown vdd}
mos f_dummy2 nfet_03v3_nvt 4 0.8 1 vss {vss vss}
mos fR nfet_03v3_nvt 4 0.8 1 vtank {tankrep vdd}
mim cP 8 8 followp sense
mos a_dummy1 nfet_03v3_nvt 4 0.9 1 vss {vss vss}
mos a1a nfet_03v3_nvt 4 0.9 1 tankref {sa f1}
mos a2a nfet_03v3_nvt 4 0.9 1 sense {sb f2}
mos a2b nfet_03v3_nvt 4 0.9 1 sense {sb f2}
mos a1b nfet_03v3_nvt 4 0.9 1 tankref {sa f1}
mos a_dummy2 nfet_03v3_nvt 4 0.9 1 vss {vss vss}
mim cN 8 8 follown sense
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

# shared nets take the spine on the side nearer the mean of their terminals
set width 0
foreach name $rows {
    foreach item $row_items($name) {
        set width [expr {max($width, [lindex $item 8])}]
        foreach terminal [lindex $item 5] {
            lassign $terminal net side tx
            lappend reach($net) [expr {[lindex $item 2] + $tx}]
            set half [list $name $side]
            if {![info exists halves($net)]} {set halves($net) {}}
            if {$half ni $halves($net)} {lappend halves($net) $half}
        }
    }
}
set west_shared {}
set east_shared {}
foreach net [lsort [array names halves]] {
    if {$net in $ports || [llength $halves($net)] < 2} continue
    set sum 0
    foreach x $reach($net) {set sum [expr {$sum + $x}]}
    if {$sum / [llength $reach($net)] < $width / 2} {
        lappend west_shared $net
    } else {
        lappend east_shared $net
    }
}

# west spines: the west port nets under their pads, then the shared ones
set spine_x(icm) 0.6
set spine_x(vbp) 1.2
set spine_x(vbrp) 1.8
set x 2.6
foreach net $west_shared {
    set spine_x($net) $x
    set x [expr {$x + 0.5}]
}
set left_edge [expr {$x + 0.8}]
set right [expr {$left_edge + $width}]

# terminals by half channel
foreach name $rows {
    foreach item $row_items($name) {
        set x [expr {$left_edge + [lindex $item 2]}]
        foreach terminal [lindex $item 5] {
            lassign $terminal net side tx
            lappend stubs([list [list $name $side] $net]) [expr {$x + $tx}]
        }
    }
}

# east spines at one pitch, with the pad nets of each edge spread far enough apart for their pads
set shared $east_shared
foreach net [concat $north $south] {
    set pad_width($net) [expr {$net in {vdd vss} ? 4.4 : 2.2}]
}
set queue(north) $north
set queue(south) $south
set free(north) -1e9
set free(south) -1e9
set x [expr {$right + 1.5}]
while {[llength $shared] || [llength $queue(north)] || [llength $queue(south)]} {
    set placed_here 0
    foreach edge {north south} {
        set net [lindex $queue($edge) 0]
        if {$net ne "" && $x - $pad_width($net) / 2 >= $free($edge)} {
            set spine_x($net) $x
            set free($edge) [expr {$x + $pad_width($net) / 2 + 0.6}]
            set queue($edge) [lrange $queue($edge) 1 end]
            set placed_here 1
            break
        }
    }
    if {!$placed_here && [llength $shared]} {
        set spine_x([lindex $shared 0]) $x
        set shared [lrange $shared 1 end]
    }
    set x [expr {$x + 0.5}]
}
set right_edge [expr {max($x, $free(north), $free(south)) - 0.6}]

# tracks: nets whose spans leave a micron between them share a track
foreach key [array names stubs] {
    lassign $key half net
    set xs $stubs($key)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    set xs [lsort -real $xs]
    set span_of($key) [list [lindex $xs 0] [lindex $xs end]]
    lappend spans($half) [list [lindex $xs 0] [lindex $xs end] $net]
}
foreach half [array names spans] {
    set ends {}
    foreach span [lsort -real -index 0 $spans($half)] {
        lassign $span low high net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $low - 1.0} {incr index}
        if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
        set track_index([list $half $net]) $index
    }
    set track_count($half) [llength $ends]
}

# rows from the bottom up, leaving room for the south pads; the first track of a half
# channel is 0.7 um from the devices and the halves of one channel are 1 um apart
set y [expr {3.0 - $pitch}]
set ceiling 0
foreach name $rows {
    set height 0
    foreach item $row_items($name) {set height [expr {max($height, [lindex $item 4])}]}
    set down [list $name down]
    set up [list $name up]
    foreach half [list $down $up] {
        if {![info exists track_count($half)]} {set track_count($half) 0}
    }
    set base [expr {$y + 1.0 - $pitch + $track_count($down) * $pitch + 0.7 - $pitch}]
    if {$track_count($down) == 0} {set base [expr {$y + $pitch}]}
    set plates {}
    foreach entry $mims {
        if {[lindex $entry 2] eq $name} {lappend plates [lindex $entry 1]}
    }
    if {[llength $plates]} {
        set base [expr {max($base, $ceiling + 1.5)}]
        foreach cell $plates {
            lassign [extent [dict create m [dict get [shapes $cell] metal3]]] - low - high
            set ceiling [expr {max($ceiling, $base + 3.1 + $high - $low)}]
        }
    }
    set top [expr {$base + $height}]
    set row_base($name) $base
    set row_top($name) $top
    set y [expr {$top + 0.7 + $track_count($up) * $pitch}]
}
set top_edge [expr {$y + 3.0}]
foreach key [array names track_index] {
    lassign $key half net
    lassign $half name side
    if {$side eq "down"} {
        set track_y($key) [expr {$row_base($name) - 0.7 - $track_index($key) * $pitch}]
    } else {
        set track_y($key) [expr {$row_top($name) + 0.7 + $track_index($key) * $pitch}]
    }
}

# devices, straps and stubs
foreach name $rows {
    set first 1e9; set last -1e9; set height 0
    foreach item $row_items($name) {
        lassign $item instance cell origin bottom size terminals straps x1 x2
        set x [expr {$left_edge + $origin}]
        set y [expr {$row_base($name) - $bottom}]
        set placed($instance) [list $x $y]
        if {$cell ne ""} {
            getcell $cell child 0 0 parent [grid $x]um [grid $y]um
            identify x$instance
        }
        set first [expr {min($first, $left_edge + $x1)}]
        set last [expr {max($last, $left_edge + $x2)}]
        set height [expr {max($height, $size)}]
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
            set t $track_y([list [list $name $side] $net])
            if {$side eq "down"} {
                rect metal1 [expr {$tx - 0.13}] [expr {$t - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.05}]
            } else {
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.05}] [expr {$tx + 0.13}] [expr {$t + 0.16}]
            }
            square via1 $tx $t 0.26
        }
    }
    if {$row_kind($name) eq "pmos"} {
        rect nwell $first $row_base($name) $last [expr {$row_base($name) + $height}]
    }
}

# mim capacitors above their taps; the top plate island keeps 1.3 um from the bottom plate
foreach entry $mims {
    lassign $entry name cell
    lassign $placed($name) x y
    set found [shapes $cell]
    lassign [lindex [dict get $found mimcapcontact] 0] cx1 cy1 cx2 cy2
    lassign [extent [dict create m [dict get $found metal3]]] mx1 my1 mx2 my2
    set tx [expr {$x + 0.5}]
    set bx [expr {$x + 3.1}]
    set sy [expr {$y + 0.5}]
    set ox [expr {$tx - 1.0 - $mx1}]
    set oy [expr {$sy + 2.6 - $my1}]
    getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um
    identify x$name
    rect metal3 [expr {$tx - 0.5}] [expr {$sy - 0.5}] [expr {$tx + 0.5}] [expr {$sy + 1.3}]
    rect via3 [expr {$tx - 0.2}] [expr {$sy + 0.6}] [expr {$tx + 0.2}] [expr {$sy + 1.0}]
    rect metal4 [expr {$tx - 0.4}] [expr {$sy + 0.4}] [expr {$tx + 0.4}] [expr {$oy + $cy1 + 1.0}]
    rect metal3 [expr {$bx - 0.6}] [expr {$sy - 0.5}] [expr {$bx + 0.6}] [expr {$oy + $my1 + 0.3}]
}

foreach key [array names track_index] {
    lassign $key half net
    set t $track_y($key)
    lassign $span_of($key) low high
    rect metal2 [expr {$low - 0.2}] [expr {$t - 0.15}] [expr {$high + 0.2}] [expr {$t + 0.15}]
    if {[info exists spine_x($net)]} {
        square via1 $spine_x($net) $t 0.26
        lappend spine_y($net) $t
    } elseif {[llength $stubs($key)] < 2} {
        puts "warning: $net has one terminal only"
    }
}

# port pads on met3, each on its own edge
set middle [expr {$row_base(resistors) + 8.0}]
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
    rect metal1 [expr {$spine_x($net) - 0.15}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$spine_x($net) + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

# ports are numbered in subcircuit order
proc pad {net x1 y1 x2 y2 x y} {
    global ports
    stack $x $y 3
    rect metal3 $x1 $y1 $x2 $y2
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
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

save cmfb
quit -noprompt
