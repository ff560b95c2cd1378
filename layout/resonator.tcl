# device sizes from the schematics: model, W (total), L, nf
set size [dict create]
dict set size gm_res {
    MREF  {nfet_01v8 1.75 0.25 1}
    MNB   {nfet_01v8 1.75 0.25 1}
    MRT   {nfet_01v8 10.5 0.25 6}
    MT1   {nfet_01v8 52.5 0.25 30}
    MT2   {nfet_01v8 52.5 0.25 30}
    M1    {nfet_01v8_lvt 75 0.35 15}
    M2    {nfet_01v8_lvt 75 0.35 15}
    MN1   {nfet_01v8 16.8 0.15 4}
    MN2   {nfet_01v8 16.8 0.15 4}
    MRIP  {nfet_01v8_lvt 7.5 0.35 1}
    MRIN  {nfet_01v8_lvt 7.5 0.35 1}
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
    lassign [generate $inst $model [list w $finger l $l nf $nf guard 1 topc 1 botc 0] $x $y] cx cy width height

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

# a row item {NAME UNITS NETS} draws one of UNITS equal parts of a device, {dummy NAME UNITS NET}
# draws a part with every terminal on NET, and {gap UM} leaves room. A resistor with UNITS = turn lies flat.
proc item {cell entry body x y} {
    global size count
    lassign $entry name units nets
    if {$name eq "gap"} {
        return [list [expr {$x + $units}] 0]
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
        lassign [mos $inst $model [expr {double($w) / $units}] $l [expr {$nf / $units}] $x $y $nets] cx cy width height
    }
    list [expr {$cx + $width / 2.0}] $height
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

proc tracks {terms nets edge direction} {
    set ys [dict create]
    set k 0
    foreach net $nets {
        dict set ys $net [expr {$edge + $direction * (0.65 + 0.7 * $k)}]
        incr k
    }
    foreach t $terms {
        lassign $t net x y
        set yt [dict get $ys $net]
        stub $x $y $yt
        via2 $x $yt
    }
    return $ys
}

# tracks joined to lanes where a lane exists
proc channel {terms nets edge direction lanex} {
    set ys [tracks $terms $nets $edge $direction]
    foreach net $nets {
        set xs [lmap t $terms {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        set yt [dict get $ys $net]
        if {[dict exists $lanex $net]} {
            lappend xs [dict get $lanex $net]
            via2 [dict get $lanex $net] $yt
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
    }
    return $ys
}

# m3 lanes from the bottom edge (ports, labelled there) or the lowest track up to the highest
proc lanes {lanex ports channels} {
    dict for {net x} $lanex {
        set ys {}
        foreach ytracks $channels {
            if {[dict exists $ytracks $net]} {lappend ys [dict get $ytracks $net]}
        }
        set y1 [expr {$net in $ports ? 0 : [tcl::mathfunc::min {*}$ys]}]
        stub $x $y1 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            box values [i [expr {$x - 0.165}]] 0 [i [expr {$x + 0.165}]] [i 0.5]
            label $net c m3
            port make
        }
    }
}

# tracks of the nets in order come first, nearest the rows
proc leaf {cell nrow prow ports {order {}}} {
    global stubs count
    array unset count
    load $cell
    set nets(n) {}
    set nets(p) {}
    foreach {side groups} [list n $nrow p $prow] {
        foreach {body items} $groups {
            lappend nets($side) $body
            foreach entry $items {
                lassign $entry name units list tie
                if {$name eq "dummy"} {
                    lappend nets($side) $tie
                } elseif {$name ne "gap"} {
                    lappend nets($side) {*}$list
                }
            }
        }
        set nets($side) [lsort -unique $nets($side)]
        set nets($side) [concat [lmap net $order {expr {$net in $nets($side) ? $net : [continue]}}] \
                             [lmap net $nets($side) {expr {$net in $order ? [continue] : $net}}]]
    }
    set lanes [lsort -unique [concat $ports [lmap net $nets(n) {expr {$net in $nets(p) ? $net : [continue]}}]]]
    set x0 [expr {0.6 + 0.7 * [llength $lanes]}]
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

    set lanex [dict create]
    foreach net $lanes k [lsearch -all $lanes *] {
        dict set lanex $net [expr {0.6 + 0.7 * $k}]
    }
    set yn_tracks [channel $nterms $nets(n) $yn -1 $lanex]
    set yp_tracks [channel $pterms $nets(p) $ytop 1 $lanex]
    lanes $lanex $ports [list $yn_tracks $yp_tracks]
    set width [expr {max($wn, $wp)}]
    set height [expr {$ytop + 1.0 + 0.7 * [llength $nets(p)]}]
    list $width $height $lanex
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
    } {inp inn vcm vpb ibias vdd vss}
}

# the gate capacitors sit beside the degeneration resistors, and a vss track runs between the source
# tracks, since capacitance from sp to sn adds the same lead as the gate capacitors do
proc gm_res {} {
    leaf gm_res {
        vss {
            {MREF 1 {ibias ibias vss}} {MNB 1 {vpc ibias vss}} {MRT 1 {prs ibias vss}}
            {MT1 3 {sp ibias vss}} {MT2 3 {sn ibias vss}} {MT1 3 {sp ibias vss}}
            {MT2 3 {sn ibias vss}} {MT1 3 {sp ibias vss}} {MT2 3 {sn ibias vss}}
            {dummy M1 5 vss}
            {M1 5 {dn inp sp}} {M2 5 {dp inn sn}} {M1 5 {dn inp sp}} {M2 5 {dp inn sn}} {M1 5 {dn inp sp}}
            {M2 5 {dp inn sn}} {M1 5 {dn inp sp}} {M2 5 {dp inn sn}} {M1 5 {dn inp sp}} {M2 5 {dp inn sn}}
            {dummy M2 5 vss}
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
    } {inp inn outp outn vpb prep ibias vdd vss} {sp vss sn}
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
    } {outp outn qen0 qen1 qen2 qen3 ibias vdd vss}
}

# each side of the bank: switches in a row over the tune channel, the MIM groups standing above them
# with their top plates joined below each group and their bottom plates joined in a bus on top
proc capbank {} {
    global size grid stubs
    load capbank
    set ports {vss tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 outp outn}
    set lanex [dict create]
    foreach net $ports k [lsearch -all $ports *] {
        dict set lanex $net [expr {0.6 + 0.7 * $k}]
    }
    set x0 [expr {0.6 + 0.7 * [llength $ports] + 0.6}]
    set nets [lrange $ports 0 8]
    set yrow [expr {1.1 + 0.7 * [llength $nets]}]
    lassign [dict get $size capbank C] - unitw unitl
    set pitchx [expr {$unitw + 3.06}]
    set pitchy [expr {$unitl + 1.6}]
    set columns [expr [join [lmap g $grid {lindex $g 0}] +]]
    set sidew [expr {$columns * $pitchx}]

    # switches
    set stubs {}
    set ::reach [expr {$x0 + 0.35}]
    set ::current body
    set top 0
    set lefts {}
    foreach side {p n} start [list [expr {$x0 + 0.9}] [expr {$x0 + 0.9 + $sidew + 2.0}]] {
        set column 0
        foreach g $grid bit {0 1 2 3 4 5 6 7} {
            lassign $g nx ny
            set centre [expr {$start + ($column + $nx / 2.0) * $pitchx}]
            lassign [dict get $size capbank MS$bit] model w l nf
            set ::current MS$bit$side
            lassign [mos MS$bit$side $model $w $l $nf [expr {$centre - $nf * 0.24 - 1.1}] $yrow [list d$bit$side tune$bit vss]] cx cy width height
            set top [expr {max($top, $cy + $height / 2.0)}]
            lappend lefts [list $side $bit $start $column]
            incr column $nx
        }
        set right [expr {$cx + $width / 2.0}]
    }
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
    set ys [channel $down $nets $yrow -1 $lanex]

    # MIM groups in tiles of pitchx by pitchy, the bottom plate 0.6 um in from the tile's edge. The top
    # plates join 1 um below the tiles, as other metal3 keeps 1.2 um from a bottom plate (capm.2b).
    set yarr [expr {$top + 2.2}]
    set buses [dict create outp [expr {$yarr + 16 * $pitchy + 0.45}] outn [expr {$yarr + 16 * $pitchy + 1.45}]]
    foreach entry $lefts {
        lassign $entry side bit start column
        lassign [lindex $grid $bit] nx ny
        set tile [expr {$start + $column * $pitchx}]
        generate C$bit$side cap_mim_m3_1 [list w $unitw l $unitl nx $nx ny $ny] [expr {$tile + 0.6}] [expr {$yarr + ($ny == 1 ? 0.6 : 0)}]
        set ybar [expr {$yarr - 1.0}]
        set ybus [dict get $buses out$side]
        set xs {}
        for {set c 0} {$c < $nx} {incr c} {
            set plate [expr {$tile + $c * $pitchx + 0.6}]
            rect m4 [expr {$plate + 0.97}] [expr {$ybar - 0.165}] [expr {$plate + 1.49}] [expr {$yarr + $ny * $pitchy}]
            rect m4 [expr {$plate + 3.4}] $yarr [expr {$plate + 3.92}] [expr {$ybus + 0.15}]
            lappend xs [expr {$plate + 1.23}]
        }
        set t [lsearch -inline -index 0 $up d$bit$side]
        set xd [lindex $t 1]
        lappend xs $xd
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {$ybar - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] [expr {$ybar + 0.165}]
        via3 $xd $ybar
        stub $xd [lindex $t 2] $ybar
    }
    dict for {net y} $buses {
        set x [dict get $lanex $net]
        set end [expr {$net eq "outp" ? $x0 + 0.9 + $sidew : $x0 + 2.9 + 2 * $sidew}]
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        via3 $x $y
    }
    lanes $lanex $ports [list $ys $buses]
    list [expr {$x0 + 2.9 + 2 * $sidew}] [dict get $buses outn] $lanex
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
        terminal $net [expr {$x + [dict get $lanex $pin]}] $y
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

proc resonator {} {
    global stubs size
    set ports {v1p v1n v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 vcm
               ib_gf ib_gr ib_cmfb ib_qenh vdd vss}
    # quiet tracks between the node tracks, so that no node runs beside its partner or the other pair
    set nets {v1p vss v1n vdd v2p tune0 v2n tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 vcm
              ib_gf ib_gr ib_cmfb ib_qenh vpb_gf prep_gf prep_gr}
    lassign [gm_res] gmres_width - gmres_lanes
    lassign [cmfb] cmfb_width - cmfb_lanes
    lassign [qenh] qenh_width - qenh_lanes
    lassign [capbank] bank_width - bank_lanes
    load resonator
    set stubs {}

    # the V1 capacitors and the banks above the channel, the rest flipped below it, so that the V1
    # tracks end at gr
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
    place capbank xbank2 [expr {$x + $bank_width + 2.0}] $ya 0 $bank_lanes [list outp v2p outn v2n vss vss {*}$tune]

    set x [expr {$x0 + 15.0}]
    place gm_res xgf $x $yb 1 $gmres_lanes {inp v1p inn v1n outp v2p outn v2n vpb vpb_gf prep prep_gf ibias ib_gf vdd vdd vss vss}
    set x [expr {$x + $gmres_width + 2.0}]
    place gm_res xgr $x $yb 1 $gmres_lanes {inp v2n inn v2p outp v1p outn v1n vpb prep_gr prep prep_gr ibias ib_gr vdd vdd vss vss}
    set x [expr {$x + $gmres_width + 10.0}]
    place cmfb xcmfb $x $yb 1 $cmfb_lanes {inp v2p inn v2n vcm vcm vpb vpb_gf ibias ib_cmfb vdd vdd vss vss}
    set x [expr {$x + $cmfb_width + 2.0}]
    place qenh xqenh $x $yb 1 $qenh_lanes {outp v2p outn v2n qen0 qen0 qen1 qen1 qen2 qen2 qen3 qen3 ibias ib_qenh vdd vdd vss vss}
    set x [expr {$x + $qenh_width + 4.0}]
    fixed xc2p $x $yb 1 v2p vss
    fixed xc2n [expr {$x + $w + 4.0}] $yb 1 v2n vss

    set ys [dict create]
    foreach net $nets k [lsearch -all $nets *] {
        dict set ys $net [expr {$yb + 0.65 + 0.7 * $k}]
    }
    crossing $stubs $ys
    tracks $stubs $nets $yb 1
    foreach net $nets {
        set xs [lmap t $stubs {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        if {$net in $ports} {lappend xs 0.2}
        set yt [dict get $ys $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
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
