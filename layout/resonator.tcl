# device sizes from the schematics: model, W (total), L, nf
set size [dict create]
dict set size gm_res {
    MREF  {nfet_01v8 1.75 0.25 1}
    MNB   {nfet_01v8 1.75 0.25 1}
    MRT   {nfet_01v8 10.5 0.25 6}
    MT1   {nfet_01v8 52.5 0.25 30}
    MT2   {nfet_01v8 52.5 0.25 30}
    M1    {nfet_01v8_lvt 80 0.35 16}
    M2    {nfet_01v8_lvt 80 0.35 16}
    MN1   {nfet_01v8 16.8 0.15 4}
    MN2   {nfet_01v8 16.8 0.15 4}
    MRIP  {nfet_01v8_lvt 8 0.35 1}
    MRIN  {nfet_01v8_lvt 8 0.35 1}
    MRN   {nfet_01v8 3.36 0.15 1}
    MD    {nfet_01v8 1 4 1}
    RSA   {res_high_po_1p41 1.41 2.0}
    RSB   {res_high_po_1p41 1.41 2.0}
    MPFP  {pfet_01v8_lvt 160 1 16}
    MPFN  {pfet_01v8_lvt 160 1 16}
    MPCP  {pfet_01v8_lvt 40 1 4}
    MPCN  {pfet_01v8_lvt 40 1 4}
    MCP   {pfet_01v8_lvt 150 1.5 20}
    MCN   {pfet_01v8_lvt 150 1.5 20}
    MPD   {pfet_01v8_lvt 1 1.6 1}
    MPB   {pfet_01v8_lvt 1 1.6 1}
    MRC   {pfet_01v8_lvt 30 1.5 4}
    MRP   {pfet_01v8_lvt 41 1 4}
    MCFP  {pfet_01v8 0.55 2 1}
    MCFN  {pfet_01v8 0.55 2 1}
    CC    {cap_mim_m3_1 2 2}
}
dict set size cmfb {
    MREF  {nfet_01v8 4 1 1}
    MTA   {nfet_01v8 12 1 3}
    MTB   {nfet_01v8 12 1 3}
    MA1   {nfet_01v8_lvt 4 0.5 1}
    MA2   {nfet_01v8_lvt 4 0.5 1}
    MB1   {nfet_01v8_lvt 4 0.5 1}
    MB2   {nfet_01v8_lvt 4 0.5 1}
    MPX   {pfet_01v8_lvt 20 1 2}
    MPY   {pfet_01v8_lvt 20 1 2}
}
dict set size qenh {
    MREF  {nfet_01v8 4 1 1}
    ML0   {nfet_01v8 0.42 10 1}
    ML0B  {nfet_01v8 0.42 10 1}
    ML1   {nfet_01v8 0.84 20 1}
    ML2   {nfet_01v8 1.68 20 1}
    ML3   {nfet_01v8 3.36 20 1}
    MS0   {nfet_01v8 0.42 0.15 1}
    MS1   {nfet_01v8 0.42 0.15 1}
    MS2   {nfet_01v8 0.42 0.15 1}
    MS3   {nfet_01v8 0.42 0.15 1}
    MNT   {nfet_01v8 1 4 1}
    MQT1  {nfet_01v8 1 4 1}
    MQT2  {nfet_01v8 1 4 1}
    MQ1   {nfet_01v8_lvt 1 1 1}
    MQ2   {nfet_01v8_lvt 1 1 1}
    RQ    {res_high_po_0p35 0.35 50}
    MPS   {pfet_01v8_lvt 1 4 1}
    MPN   {pfet_01v8_lvt 1 4 1}
    MPQ1  {pfet_01v8_lvt 1 4 1}
    MPQ2  {pfet_01v8_lvt 1 4 1}
}
dict set size capbank {
    MS0   {nfet_01v8 1.5 0.15 1}
    MS1   {nfet_01v8 3 0.15 1}
    MS2   {nfet_01v8 6 0.15 1}
    MS3   {nfet_01v8 12 0.15 2}
    MS4   {nfet_01v8 24 0.15 4}
    MS5   {nfet_01v8 48 0.15 8}
    MS6   {nfet_01v8 96 0.15 16}
    MS7   {nfet_01v8 192 0.15 32}
    C     {cap_mim_m3_1 2.06 2.06}
}
dict set size resonator {
    C     {cap_mim_m3_1 23 23}
}

# columns and rows of the MIM units of each tuning bit, 2^bit units
set grid {{1 1} {1 2} {1 4} {1 8} {1 16} {2 16} {4 16} {8 16}}

# geometry in um, 200 internal units to the um
snap internal
proc i {v} {expr {round($v * 200.0)}}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# metal1 widened along x (or y) and metal2 along y, as via.5a and met2.5 ask in one direction
proc via1 {x y {along x}} {
    if {$along eq "x"} {
        centred m1 $x $y 0.32 0.26
    } else {
        centred m1 $x $y 0.26 0.32
    }
    centred m2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.37 0.28
    centred m3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.32 0.38
    centred m4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc stub {x y1 y2} {
    rect m3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

# instance of a kit generator with its bounding box moved to (x, y), giving its centre and size
proc generate {inst model params x y {turn 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst {*}$params
    select cell $inst
    if {$turn} {
        rotate 90
        select cell $inst
    }
    lassign [box values] x1 y1 x2 y2
    move e [expr {[i $x] - $x1}]
    move n [expr {[i $y] - $y1}]
    select clear
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    list [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}] $width $height
}

# an instance moved right until its first stub clears the last one drawn in the row
proc clear {inst centre half} {
    set shift [expr {$::reach + 0.64 - ($centre - $half)}]
    if {$shift > 0} {
        select cell $inst
        move e [i $shift]
        select clear
        set centre [expr {$centre + $shift}]
    }
    set ::reach [expr {$centre + $half}]
    return $centre
}

# terminals of the cell being drawn, each a net, the x and y of its stub's start and its instance
set stubs {}
proc terminal {net x y} {
    global stubs current
    lappend stubs [list $net $x $y $current]
}

# one transistor, sources on the even diffusion strips and drains on the odd ones
proc mos {inst model w l nf x y nets} {
    lassign $nets drain gate source
    set finger [expr {double($w) / $nf}]
    lassign [generate $inst $model [list w $finger l $l nf $nf guard $::guard topc 1 botc 0] $x $y] cx cy width height

    # strip pitch, strip centre and gate contact row as the generator draws them. Below 0.33 um the
    # gate contacts alternate top and bottom, and the strips sit centred.
    set interleaved [expr {$l < 0.33 && $nf > 1}]
    set pitch [expr {$l + 0.29}]
    if {$l < 0.33} {
        set pitch [expr {max($pitch, $nf == 1 ? 0.44 : 0.48)}]
    }
    set nmos [string match n* $model]
    set pad [expr {$nmos ? 0.275 : 0.32}]
    set yc [expr {$interleaved ? $cy : $cy - ($nmos ? 0.155 : 0.18)}]

    # stubs 0.64 um apart at least
    if {$nf == 1} {
        set margin [expr {max(0.0, 0.64 - $pitch / 2.0)}]
        set cx [clear $inst $cx [expr {$pitch / 2.0 + $margin}]]
    } else {
        set margin [expr {max(0.0, 0.64 - $pitch)}]
        set cx [clear $inst $cx [expr {$nf * $pitch / 2.0 + $margin}]]
    }
    set top [expr {$yc + $finger / 2.0 + $pad}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]

    # one finger: source out to the left and drain to the right at mid-height
    if {$nf == 1} {
        set xsource [expr {$first - $margin}]
        set xdrain [expr {$last + $margin}]
        set xgate $cx
        via1 $first $yc [expr {$pitch < 0.5 ? "y" : "x"}]
        via1 $last $yc [expr {$pitch < 0.5 ? "y" : "x"}]
        rect m2 $xsource [expr {$yc - 0.15}] $first [expr {$yc + 0.15}]
        rect m2 $last [expr {$yc - 0.15}] $xdrain [expr {$yc + 0.15}]
        via2 $xsource $yc
        via2 $xdrain $yc
        terminal $source $xsource $yc
        terminal $drain $xdrain $yc
    } else {
        # source bus along the top of the fingers, drain bus along the bottom
        set xsource [expr {$first - $margin}]
        set xdrain [expr {$first + $pitch}]
        set xgate [expr {$last + $margin}]
        set ysource [expr {$yc + $finger / 2.0 - 0.2}]
        set ydrain [expr {$yc - $finger / 2.0 + 0.2}]
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $ydrain : $ysource}]
        }
        rect m2 $xsource [expr {$ysource - 0.15}] $last [expr {$ysource + 0.15}]
        rect m2 $xdrain [expr {$ydrain - 0.15}] [expr {$last - (($nf % 2) ? 0 : $pitch)}] [expr {$ydrain + 0.15}]
        via2 $xsource $ysource
        via2 $xdrain $ydrain
        terminal $source $xsource $ysource
        terminal $drain $xdrain $ydrain
    }

    # gate bars over the poly contacts, the lower one only where contacts alternate
    set bars [list $top]
    if {$interleaved} {
        lappend bars [expr {$yc - $finger / 2.0 - $pad}]
    }
    foreach ybar $bars {
        rect m1 [expr {min($first, $xgate) - 0.115}] [expr {$ybar - 0.115}] [expr {max($last, $xgate) + 0.115}] [expr {$ybar + 0.115}]
        stack $xgate $ybar
        terminal $gate $xgate $ybar
    }
    if {$interleaved} {
        stub $xgate [lindex $bars 1] $top
    }
    list $cx $cy $width $height
}

# poly resistor, upright with its first terminal on top, or turned with it on the left
proc res {inst model l x y nets turn} {
    lassign $nets first second
    lassign [generate $inst $model [list l $l] $x $y $turn] cx cy width height
    set end [expr {$l / 2.0 + 1.08}]
    set cx [clear $inst $cx [expr {$turn ? $end : 0.33}]]
    foreach net [list $first $second] side {1 -1} {
        if {$turn} {
            set xv [expr {$cx - $end * $side}]
            set yv $cy
        } else {
            set xv [expr {$cx - 0.33 * $side}]
            set yv [expr {$cy + $end * $side}]
            rect m1 $cx [expr {$yv - 0.13}] $xv [expr {$yv + 0.13}]
        }
        stack $xv $yv
        terminal $net $xv $yv
    }
    list $cx $cy $width $height
}

# MIM capacitor standing in a row, both plates brought down beside each other. The top plate leaves
# through metal4 to a via3 1.5 um below the bottom plate, clear of capm.2b and capm.11.
proc mim {inst model w l x y nets} {
    lassign $nets top bottom
    lassign [generate $inst $model [list w $w l $l] $x [expr {$y + 1.9}]] cx cy width height
    set cx [clear $inst $cx 0.5]
    set edge [expr {$cy - $l / 2.0 - 0.2}]
    set yv [expr {$edge - 1.5}]
    rect m4 $cx $cy [expr {$cx + 1.0}] $yv
    via3 [expr {$cx + 0.5}] $yv
    terminal $top [expr {$cx + 0.5}] $yv
    rect m3 [expr {$cx - 1.0}] [expr {$cy - $l / 4.0}] $cx $edge
    terminal $bottom [expr {$cx - 0.5}] $edge
    list $cx $cy $width [expr {$height + 1.9}]
}

# a row item {NAME UNITS NETS} draws one of UNITS equal parts of a device, or with UNITS = fK a part of
# K fingers, {dummy NAME UNITS NET} draws a part with every terminal on NET, and {gap UM} leaves room.
# A resistor with UNITS = turn lies flat.
proc item {cell entry body x y} {
    global size count
    lassign $entry name units nets
    if {$name eq "gap"} {
        return [list [expr {$x + $units}] 0]
    }
    if {$name eq "ring"} {
        return [ring $cell [lindex $entry 1] $body $x $y]
    }
    if {$name eq "dummy"} {
        lassign $entry - name units tie
        set nets [list $tie $tie $tie]
    }
    set inst $name[incr count($name)]
    set ::current $inst
    lassign [dict get $size $cell $name] model w l nf
    if {[string match cap* $model]} {
        lassign [mim $inst $model $w $l $x $y $nets] cx cy width height
    } elseif {[string match res* $model]} {
        lassign [res $inst $model $l $x $y $nets [expr {$units eq "turn"}]] cx cy width height
    } else {
        if {[string match f* $units]} {
            set fingers [string range $units 1 end]
        } else {
            set fingers [expr {$nf / $units}]
        }
        lassign [mos $inst $model [expr {double($w) * $fingers / $nf}] $l $fingers $x $y $nets] cx cy width height
    }
    list [expr {$cx + $width / 2.0}] $height
}

# NMOS parts in one guard ring, drawn as the generator draws its own: tap 0.17 um wide, its inner
# edge 0.34 um from the diffusion and 0.26 um from the poly, contacts kept 0.48 um from the corners,
# the bottom side on the group's strip of local interconnect
set guard 1
proc ring {cell items body x y} {
    set ::guard 0
    set cursor [expr {$x + 0.69}]
    set heights {}
    foreach entry $items {
        lassign [item $cell $entry $body $cursor [expr {$y + 0.61}]] cursor h
        lappend heights $h
    }
    set ::guard 1
    set x1 [expr {$x + 0.18}]
    set x2 [expr {$cursor + 0.51}]
    set y1 [expr {$y + 0.18}]
    set y2 [expr {$y + 0.61 + [tcl::mathfunc::max {*}$heights] + 0.43}]
    rect pwell $x [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    foreach layer {psubdiff locali} {
        rect $layer $x1 $y1 $x2 [expr {$y1 + 0.17}]
        rect $layer $x1 [expr {$y2 - 0.17}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + 0.17}] $y2
        rect $layer [expr {$x2 - 0.17}] $y1 $x2 $y2
    }
    rect psubdiffcont [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + 0.17}]
    rect psubdiffcont [expr {$x1 + 0.48}] [expr {$y2 - 0.17}] [expr {$x2 - 0.48}] $y2
    rect psubdiffcont $x1 [expr {$y1 + 0.48}] [expr {$x1 + 0.17}] [expr {$y2 - 0.48}]
    rect psubdiffcont [expr {$x2 - 0.17}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
    list [expr {$x2 + 0.18}] [expr {$y2 + 0.18 - $y}]
}

# devices side by side, each in its own guard ring (rings that overlap put their contacts too close),
# the rings joined along the bottom by local interconnect and tied to the body net at the left end
proc group {cell body items x y} {
    set left [expr {$x + 0.9}]
    set cursor $left
    set heights {}
    set ::reach [expr {max($::reach, $x + 0.35)}]
    foreach entry $items {
        lassign [item $cell $entry $body $cursor $y] cursor h
        if {$h > 0} {lappend heights $h}
    }
    set right $cursor
    rect li [expr {$x + 0.1}] [expr {$y + 0.18}] [expr {$right - 0.18}] [expr {$y + 0.35}]
    set xb [expr {$x + 0.35}]
    set yb [expr {$y + 0.265}]
    set ::current body
    centred li $xb $yb 0.5 0.33
    centred mcon $xb $yb 0.17 0.17
    stack $xb $yb
    terminal $body $xb $yb
    if {$body ne "vss"} {
        rect nwell $left $y $right [expr {$y + [tcl::mathfunc::min {*}$heights]}]
    }
    list $right [tcl::mathfunc::max {*}$heights]
}

proc row {cell groups x y} {
    set ::reach -1e9
    set height 0
    foreach {body items} $groups {
        lassign [group $cell $body $items $x $y] x h
        set x [expr {$x + 1.4}]
        set height [expr {max($height, $h)}]
    }
    list $x $height
}

# m2 tracks a net each, m3 stubs from the terminals, m3 lanes at the left joining the two channels
proc check {cell terms} {
    set seen [dict create]
    foreach t $terms {
        lassign $t net x - inst
        dict set seen [list $x $net] $inst
    }
    set keys [lsort -real -index 0 [dict keys $seen]]
    foreach a [lrange $keys 0 end-1] b [lrange $keys 1 end] {
        if {[lindex $b 0] - [lindex $a 0] < 0.63} {
            error "$cell: stubs of [lindex $a 1] ([dict get $seen $a]) and [lindex $b 1] ([dict get $seen $b]) too close at x = [lindex $a 0]"
        }
    }
}

# stubs of a two-sided channel clash only where their spans overlap too
proc crossing {terms ys} {
    foreach a $terms {
        foreach b $terms {
            lassign $a net x y inst
            lassign $b other next yo neighbour
            if {$net eq $other || abs($x - $next) >= 0.63} continue
            set ya [dict get $ys $net]
            set yb [dict get $ys $other]
            if {min(max($y, $ya), max($yo, $yb)) + 0.6 > max(min($y, $ya), min($yo, $yb))} {
                error "stubs of $net ($inst) and $other ($neighbour) cross at x = $x"
            }
        }
    }
}

# a net listed twice or more gets one track for its stubs and shield tracks for the rest
proc tracks {terms nets edge direction} {
    set ys [dict create]
    set k 0
    foreach net $nets {
        dict lappend ys $net [expr {$edge + $direction * (0.65 + 0.7 * $k)}]
        incr k
    }
    foreach t $terms {
        lassign $t net x y
        set yt [lindex [dict get $ys $net] 0]
        stub $x $y $yt
        via2 $x $yt
    }
    return $ys
}

# tracks joined to every lane of their net. Twins share one span, and shield tracks run the channel's
# whole length, so that both halves of a pair see the same wire beside them.
proc channel {terms nets edge direction lanes {twins {}}} {
    set ys [tracks $terms $nets $edge $direction]
    set all [lmap t $terms {lindex $t 1}]
    set span [dict create]
    dict for {net -} $ys {
        set xs [lmap t $terms {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        lappend xs {*}[lmap lane $lanes {expr {[lindex $lane 0] eq $net ? [lindex $lane 1] : [continue]}}]
        if {[llength [dict get $ys $net]] > 1} {
            lappend xs {*}$all
        }
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach pair $twins {
        if {![dict exists $span [lindex $pair 0]] || ![dict exists $span [lindex $pair 1]]} continue
        set xs [concat {*}[lmap net $pair {dict get $span $net}]]
        foreach net $pair {
            dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    dict for {net levels} $ys {
        lassign [dict get $span $net] x1 x2
        foreach yt $levels {
            foreach lane $lanes {
                if {[lindex $lane 0] eq $net} {via2 [lindex $lane 1] $yt}
            }
            rect m2 [expr {$x1 - 0.2}] [expr {$yt - 0.15}] [expr {$x2 + 0.2}] [expr {$yt + 0.15}]
        }
    }
    return $ys
}

# m3 lanes, each {net x}, from the bottom edge (ports, labelled there) or the lowest track up to the
# highest. A net with more than one lane has shields, and all its lanes run as high as the highest.
proc lanes {lanes ports channels} {
    set tops {}
    set seen {}
    foreach lane $lanes {
        lassign $lane net x
        set ys {}
        foreach ytracks $channels {
            if {[dict exists $ytracks $net]} {lappend ys {*}[dict get $ytracks $net]}
        }
        lappend tops [tcl::mathfunc::max {*}$ys]
    }
    set height [tcl::mathfunc::max {*}$tops]
    set names [lmap lane $lanes {lindex $lane 0}]
    foreach lane $lanes top $tops {
        lassign $lane net x
        if {[llength [lsearch -all $names $net]] > 1} {
            set top $height
        }
        if {$net in $seen} {
            stub $x 0 $height
            continue
        }
        lappend seen $net
        set ys {}
        foreach ytracks $channels {
            if {[dict exists $ytracks $net]} {lappend ys {*}[dict get $ytracks $net]}
        }
        set y1 [expr {$net in $ports ? 0 : [tcl::mathfunc::min {*}$ys]}]
        stub $x $y1 $top
        if {$net in $ports} {
            box values [i [expr {$x - 0.165}]] 0 [i [expr {$x + 0.165}]] [i 0.5]
            label $net c m3
            port make
        }
    }
}

# the first lane of each net, as the level above finds its ports
proc ends {lanes} {
    set lanex [dict create]
    foreach lane $lanes {
        lassign $lane net x
        if {![dict exists $lanex $net]} {dict set lanex $net $x}
    }
    return $lanex
}

# Tracks of the nets in order come first, nearest the rows, and a net listed again is a shield track.
# Lanes lie left to right in the order given, a net listed again being a shield lane, or in
# alphabetical order without one.
proc leaf {cell nrow prow ports {order {}} {laneorder {}} {twins {}}} {
    global stubs count
    array unset count
    load $cell
    set nets(n) {}
    set nets(p) {}
    foreach {side groups} [list n $nrow p $prow] {
        foreach {body items} $groups {
            lappend nets($side) $body
            foreach entry [concat {*}[lmap entry $items {expr {[lindex $entry 0] eq "ring" ? [lindex $entry 1] : [list $entry]}}]] {
                lassign $entry name units list tie
                if {$name eq "dummy"} {
                    lappend nets($side) $tie
                } elseif {$name ne "gap"} {
                    lappend nets($side) {*}$list
                }
            }
        }
        set nets($side) [lsort -unique $nets($side)]
        set wanted [expr {[dict exists $order $side] ? [dict get $order $side] : {}}]
        set first [lmap net $wanted {expr {$net in $nets($side) ? $net : [continue]}}]
        set nets($side) [concat $first [lmap net $nets($side) {expr {$net in $first ? [continue] : $net}}]]
    }
    set needed [lsort -unique [concat $ports [lmap net $nets(n) {expr {$net in $nets(p) ? $net : [continue]}}]]]
    if {$laneorder eq {}} {
        set laneorder $needed
    }
    foreach net $needed {
        if {$net ni $laneorder} {error "$cell: no lane for $net"}
    }
    set x0 [expr {0.6 + 0.7 * [llength $laneorder]}]
    set yn [expr {1.1 + 0.7 * [llength $nets(n)]}]

    set stubs {}
    lassign [row $cell $nrow $x0 $yn] wn hn
    set nterms $stubs
    set yp [expr {$yn + $hn + 1.0}]
    set stubs {}
    lassign [row $cell $prow $x0 $yp] wp hp
    set pterms $stubs
    set ytop [expr {$yp + $hp}]
    check $cell $nterms
    check $cell $pterms

    set lanelist [lmap net $laneorder k [lsearch -all $laneorder *] {list $net [expr {0.6 + 0.7 * $k}]}]
    set yn_tracks [channel $nterms $nets(n) $yn -1 $lanelist $twins]
    set yp_tracks [channel $pterms $nets(p) $ytop 1 $lanelist $twins]
    lanes $lanelist $ports [list $yn_tracks $yp_tracks]
    set width [expr {max($wn, $wp)}]
    set height [expr {$ytop + 1.0 + 0.7 * [llength $nets(p)]}]
    list $width $height [ends $lanelist]
}

proc cmfb {} {
    leaf cmfb {
        vss {
            {dummy MA1 1 vss} {MA1 1 {cx inp ca}} {MA2 1 {vpb vcm ca}} {MTA 1 {ca ibias vss}}
            {MREF 1 {ibias ibias vss}}
            {MTB 1 {cb ibias vss}} {MB2 1 {vpb vcm cb}} {MB1 1 {cx inn cb}} {dummy MB1 1 vss}
        }
    } {
        vdd {
            {MPX 2 {cx cx vdd}} {MPY 2 {vpb vpb vdd}} {MPY 2 {vpb vpb vdd}} {MPX 2 {cx cx vdd}}
        }
    } {inp inn vcm vpb ibias vdd vss} {
        n {vss ca vss cb vss inp vss inn vss}
    } {ibias vcm vpb cx vss inp vdd inn vss} {{ca cb} {inp inn}}
}

# The tails and the input pair stand in common centroid, the pair as 8 and 7 fingers since each side
# has 15. The gate capacitors sit beside the degeneration resistors. Each pair's tracks run between vss
# shields over one span, and its lanes mirror about a vss lane with a shield on each side.
proc gm_res {} {
    leaf gm_res {
        vss {
            {MREF 1 {ibias ibias vss}} {MNB 1 {vpc ibias vss}} {MRT 1 {prs ibias vss}}
            {ring {
                {dummy MT1 f3 vss}
                {MT1 2 {sp ibias vss}} {MT2 2 {sn ibias vss}} {MT2 2 {sn ibias vss}} {MT1 2 {sp ibias vss}}
                {dummy MT2 f3 vss}
            }}
            {ring {
                {dummy M1 5 vss}
                {M1 f8 {dn inp sp}} {M2 f8 {dp inn sn}} {M2 f8 {dp inn sn}} {M1 f8 {dn inp sp}}
                {dummy M2 5 vss}
            }}
            {MN1 1 {outn vnc dn}} {MN2 1 {outp vnc dp}}
            {MRIP 1 {prd inp prs}} {MRIN 1 {prd inn prs}} {MRN 1 {prep vnc prd}}
            {MD 1 {vnc vnc sm}} {RSA 1 {sm sp}} {RSB 1 {sn sm}} {gap 1.5} {CC 1 {sp sn}} {gap 1.5}
        }
        sp {{MCFN 1 {sp inn sp}}}
        sn {{MCFP 1 {sn inp sn}}}
    } {
        vdd {
            {MPD 1 {vnc vpc vdd}} {MPB 1 {vpc vpc vdd}} {MRC 1 {prep vpc prt}} {MRP 1 {prt prep vdd}}
            {MPFP 2 {ptp prep vdd}} {MPFN 2 {ptn prep vdd}} {MPFN 2 {ptn prep vdd}} {MPFP 2 {ptp prep vdd}}
            {MPCP 1 {ptp vpb vdd}} {MPCN 1 {ptn vpb vdd}}
            {MCP 2 {outp vpc ptp}} {MCN 2 {outn vpc ptn}} {MCN 2 {outn vpc ptn}} {MCP 2 {outp vpc ptp}}
        }
    } {inp inn outp outn vpb prep ibias vdd vss} {
        n {vss sp vss sn vss dn vss dp vss inp vss inn vss outp vss outn vss}
        p {vdd ptp vdd ptn vdd outp vdd outn vdd}
    } {ibias vpb prep vnc vpc vss outp vdd inp vss inn vdd outn vss} {{sp sn} {dn dp} {inp inn} {outp outn} {ptp ptn}}
}

proc qenh {} {
    leaf qenh {
        vss {
            {MREF 1 {ibias ibias vss}} {ML0 1 {leg0 ibias leg0m}} {ML0B 1 {leg0m ibias vss}} {MS0 1 {sum qen0 leg0}}
            {ML1 1 {leg1 ibias vss}} {MS1 1 {sum qen1 leg1}} {ML2 1 {leg2 ibias vss}} {MS2 1 {sum qen2 leg2}}
            {ML3 1 {leg3 ibias vss}} {MS3 1 {sum qen3 leg3}}
            {MNT 1 {vnt vnt vss}} {MQT1 1 {qa vnt vss}} {MQ1 1 {outn outp qa}} {MQ2 1 {outp outn qb}}
            {MQT2 1 {qb vnt vss}}
        }
    } {
        vdd {
            {MPS 1 {sum sum vdd}} {MPN 1 {vnt sum vdd}} {MPQ1 1 {outp sum vdd}} {MPQ2 1 {outn sum vdd}}
        }
        vss {{RQ turn {qb qa}}}
    } {outp outn qen0 qen1 qen2 qen3 ibias vdd vss} {
        n {vss qa vss qb vss outp vss outn vss}
        p {vdd outp vdd outn vdd vss qa vss qb vss}
    } {ibias qen0 qen1 qen2 qen3 sum vnt vss qa vdd qb vss outp vdd outn vss} {{qa qb} {outp outn}}
}

# Switches stand in a row over the tune channel and the MIM groups above them, each group's top plates
# joined below it. The groups of p and n alternate, p0 n1 p2 n3 p4 n5 p6 n7 p7 n6 p5 n4 p3 n2 p1 n0,
# so that each bit's halves lie at one distance from the bank's centre, the largest nearest it, and
# the bank mirrors into itself with p and n exchanged. The bottom plates rise on metal4 to metal5
# buses on two levels, and every riser runs to the upper level so that both sides carry the same
# metal.
proc capbank {} {
    global size grid stubs
    load capbank
    set ports {vss tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 outp outn}
    set left {vss tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vss outp vss outn vss}
    set x0 [expr {0.6 + 0.7 * [llength $left] + 0.6}]
    set nets [lrange $ports 0 8]
    set yrow [expr {1.1 + 0.7 * [llength $nets]}]
    lassign [dict get $size capbank C] - unitw unitl
    set pitchx [expr {$unitw + 3.06}]
    set pitchy [expr {$unitl + 1.6}]
    set order {p0 n1 p2 n3 p4 n5 p6 n7 p7 n6 p5 n4 p3 n2 p1 n0}
    set columns [expr {2 * [expr [join [lmap g $grid {lindex $g 0}] +]]}]
    set start [expr {$x0 + 0.9}]
    set axis [expr {$start + $columns * $pitchx / 2.0}]

    # outp and outn leave at both edges, each lane between vss shields, the right lanes mirroring the
    # left ones about the bank's centre with p and n exchanged
    set lanelist [lmap net $left k [lsearch -all $left *] {list $net [expr {0.6 + 0.7 * $k}]}]
    foreach net {vss outp vss outn vss} k {13 12 11 10 9} {
        lappend lanelist [list $net [expr {2 * $axis - 0.6 - 0.7 * $k}]]
    }
    set lanex [dict create]
    foreach lane $lanelist {
        lassign $lane net x
        if {$net in {outp outn} || ![dict exists $lanex $net]} {dict lappend lanex $net $x}
    }

    # switches
    set stubs {}
    set ::reach [expr {$x0 + 0.35}]
    set top 0
    set groups {}
    set column 0
    foreach half $order {
        set side [string index $half 0]
        set bit [string index $half 1]
        lassign [lindex $grid $bit] nx ny
        set centre [expr {$start + ($column + $nx / 2.0) * $pitchx}]
        lassign [dict get $size capbank MS$bit] model w l nf
        set ::current MS$bit$side
        lassign [mos MS$bit$side $model $w $l $nf [expr {$centre - $nf * 0.24 - 1.1}] $yrow [list d$bit$side tune$bit vss]] cx cy width height
        set top [expr {max($top, $cy + $height / 2.0)}]
        lappend groups [list $side $bit $column]
        incr column $nx
    }
    set right [expr {$cx + $width / 2.0}]
    rect li [expr {$x0 + 0.1}] [expr {$yrow + 0.18}] [expr {$right - 0.18}] [expr {$yrow + 0.35}]
    set xb [expr {$x0 + 0.35}]
    set yb [expr {$yrow + 0.265}]
    centred li $xb $yb 0.5 0.33
    centred mcon $xb $yb 0.17 0.17
    stack $xb $yb
    set ::current body
    terminal vss $xb $yb
    set down [lmap t $stubs {expr {[string match d* [lindex $t 0]] ? [continue] : $t}}]
    set up [lmap t $stubs {expr {[string match d* [lindex $t 0]] ? $t : [continue]}}]
    check capbank $stubs
    set ys [channel $down $nets $yrow -1 $lanelist]

    # MIM groups in tiles of pitchx by pitchy, the bottom plate 0.6 um in from the tile's edge. The top
    # plates join 1 um below the tiles, as other metal3 keeps 1.2 um from a bottom plate (capm.2b).
    set yarr [expr {$top + 2.2}]
    # the left half hangs p on the lower bus and n on the upper, the right half the other way round
    set lower [expr {$yarr + 16 * $pitchy + 1.7}]
    set upper [expr {$lower + 3.2}]
    set yriser [expr {$upper + 0.59}]
    set risers {}
    foreach entry $groups {
        lassign $entry side bit column
        lassign [lindex $grid $bit] nx ny
        set tile [expr {$start + $column * $pitchx}]
        generate C$bit$side cap_mim_m3_1 [list w $unitw l $unitl nx $nx ny $ny] [expr {$tile + 0.6}] [expr {$yarr + ($ny == 1 ? 0.6 : 0)}]
        set ybar [expr {$yarr - 1.0}]
        set xs {}
        for {set c 0} {$c < $nx} {incr c} {
            set plate [expr {$tile + $c * $pitchx + 0.6}]
            set half [expr {$plate < $axis ? "left" : "right"}]
            set ybus [expr {($side eq "p") == ($half eq "left") ? $lower : $upper}]
            rect m4 [expr {$plate + 0.97}] [expr {$ybar - 0.165}] [expr {$plate + 1.49}] [expr {$yarr + $ny * $pitchy}]
            rect m4 [expr {$plate + 3.4}] $yarr [expr {$plate + 3.92}] $yriser
            centred via4 [expr {$plate + 3.66}] $ybus 1.18 1.18
            lappend risers [list $side $half [expr {$plate + 3.66}]]
            lappend xs [expr {$plate + 1.23}]
        }
        set t [lsearch -inline -index 0 $up d$bit$side]
        set xd [lindex $t 1]
        lappend xs $xd
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {$ybar - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] [expr {$ybar + 0.165}]
        via3 $xd $ybar
        stub $xd [lindex $t 2] $ybar
    }

    # four bus pieces, each lane climbing to its piece through a via3 below it and a metal4 strip
    set buses [dict create]
    foreach net {outp outn} side {p n} {
        foreach half {left right} x [dict get $lanex $net] {
            set y [expr {($side eq "p") == ($half eq "left") ? $lower : $upper}]
            set xs [lmap r $risers {expr {[lindex $r 0] eq $side && [lindex $r 1] eq $half ? [lindex $r 2] : [continue]}}]
            lappend xs $x
            rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 0.8}]
            set yv [expr {$y - 1.6}]
            via3 $x $yv
            rect m4 [expr {$x - 0.59}] $yv [expr {$x + 0.59}] $y
            centred via4 $x $y 1.18 1.18
            dict lappend buses $net $yv
        }
    }
    lanes $lanelist $ports [list $ys $buses]
    list [expr {[lindex $lanelist end 1] + 0.6}] [expr {$yriser + 0.3}] $lanex
}

# one subcell at (x, y), a flipped one hanging below y with its port ends on top
proc place {cell inst x y flip lanex pins} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [i $x] [i $y]
    } else {
        getcell $cell child 0 0 parent [i $x] [i $y]
    }
    identify $inst
    dict for {pin net} $pins {
        set ::current $inst
        foreach xl [dict get $lanex $pin] {
            terminal $net [expr {$x + $xl}] $y
        }
    }
}

# fixed MIM capacitor 1.5 um clear of the channel's metal3, its top plate out through a metal4 strip
# and a via3 1.5 um clear of the bottom plate
proc fixed {inst x y flip top bottom} {
    global size
    lassign [dict get $size resonator C] - w l
    set side [expr {$flip ? -1 : 1}]
    lassign [generate $inst cap_mim_m3_1 [list w $w l $l] $x [expr {$flip ? $y - $l - 1.9 : $y + 1.5}]] cx cy width height
    set edge [expr {$cy - $side * ($l / 2.0 + 0.2)}]
    set yv [expr {$edge - $side * 1.5}]
    rect m4 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] $yv
    via3 $cx $yv
    set ::current $inst
    terminal $top $cx $yv
    set xb [expr {$cx - $l / 2.0 + 1.0}]
    rect m3 [expr {$xb - 0.5}] [expr {$cy - $side * $l / 4.0}] [expr {$xb + 0.5}] $edge
    terminal $bottom $xb $edge
    list $cx $cy $width $height
}

# The node tracks alternate with vss and vdd, so that each node of a pair has the same two neighbours
# over its length. The shield tracks run the whole channel and meet straps at its left end.
proc resonator {} {
    global stubs size
    set ports {v1p v1n v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 vcm
               ib_gf ib_gr ib_cmfb ib_qenh vdd vss}
    set nets {vss v1p vdd v1n vss v2p vdd v2n vss tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0
              qen1 qen2 qen3 vcm ib_gf ib_gr ib_cmfb ib_qenh vpb_gf prep_gf prep_gr}
    set straps {vss 1.0 vdd 1.7}
    lassign [gm_res] gmres_width - gmres_lanes
    lassign [cmfb] cmfb_width - cmfb_lanes
    lassign [qenh] qenh_width - qenh_lanes
    lassign [capbank] bank_width - bank_lanes
    load resonator
    set stubs {}

    # the V1 capacitors, the banks and the V2 capacitors (in the corner over qenh, n first) above the
    # channel, and gf, gr, cmfb and qenh flipped below it
    set x0 2.0
    set yb 0
    set ya [expr {$yb + 1.3 + 0.7 * [llength $nets]}]
    set tune {}
    foreach bit {0 1 2 3 4 5 6 7} {lappend tune tune$bit tune$bit}
    lassign [dict get $size resonator C] - w
    fixed xc1p $x0 $ya 0 v1p vss
    fixed xc1n [expr {$x0 + $w + 4.0}] $ya 0 v1n vss
    set x [expr {$x0 + 2 * $w + 10.0}]
    place capbank xbank1 $x $ya 0 $bank_lanes [list outp v1p outn v1n vss vss {*}$tune]
    set x [expr {$x + $bank_width + 2.0}]
    place capbank xbank2 $x $ya 0 $bank_lanes [list outp v2p outn v2n vss vss {*}$tune]
    set x [expr {$x + $bank_width + 4.0}]
    fixed xc2n $x $ya 0 v2n vss
    fixed xc2p [expr {$x + $w + 4.0}] $ya 0 v2p vss

    set x [expr {$x0 + 15.0}]
    place gm_res xgf $x $yb 1 $gmres_lanes {inp v1p inn v1n outp v2p outn v2n vpb vpb_gf prep prep_gf ibias ib_gf vdd vdd vss vss}
    set x [expr {$x + $gmres_width + 2.0}]
    place gm_res xgr $x $yb 1 $gmres_lanes {inp v2n inn v2p outp v1p outn v1n vpb prep_gr prep prep_gr ibias ib_gr vdd vdd vss vss}
    set x [expr {$x + $gmres_width + 10.0}]
    place cmfb xcmfb $x $yb 1 $cmfb_lanes {inp v2p inn v2n vcm vcm vpb vpb_gf ibias ib_cmfb vdd vdd vss vss}
    set x [expr {$x + $cmfb_width + 2.0}]
    place qenh xqenh $x $yb 1 $qenh_lanes {outp v2p outn v2n qen0 qen0 qen1 qen1 qen2 qen2 qen3 qen3 ibias ib_qenh vdd vdd vss vss}

    set levels [dict create]
    foreach net $nets k [lsearch -all $nets *] {
        dict lappend levels $net [expr {$yb + 0.65 + 0.7 * $k}]
    }
    set ys [dict map {net y} $levels {lindex $y 0}]
    set all [lmap t $stubs {lindex $t 1}]
    set terms $stubs
    dict for {net x} $straps {
        lappend terms [list $net $x [lindex [dict get $levels $net] end] strap]
    }
    crossing $terms $ys
    tracks $stubs $nets $yb 1
    set spans [dict create]
    dict for {net y} $levels {
        set xs [lmap t $stubs {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        if {$net in $ports} {lappend xs 0.2}
        if {[dict exists $straps $net]} {
            lappend xs {*}$all
        }
        dict set spans $net $xs
    }
    foreach pair {{v1p v1n} {v2p v2n}} {
        set xs [concat {*}[lmap net $pair {dict get $spans $net}]]
        foreach net $pair {dict set spans $net $xs}
    }
    dict for {net y} $levels {
        set xs [dict get $spans $net]
        if {[dict exists $straps $net]} {
            set xstrap [dict get $straps $net]
            stub $xstrap [lindex $y 0] [lindex $y end]
        }
        foreach yt $y {
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
            if {[dict exists $straps $net]} {
                via2 $xstrap $yt
            }
        }
        set yt [lindex $y 0]
        if {$net in $ports} {
            box values 0 [i [expr {$yt - 0.15}]] [i 0.6] [i [expr {$yt + 0.15}]]
            label $net c m2
            port make
        }
    }
    return $ys
}

resonator
file mkdir build/layout
cd build/layout
writeall force
gds write resonator.gds
quit -noprompt
