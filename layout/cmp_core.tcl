# Comparator core layout

# Device sizes as in the schematics: W is the total width, nf the schematic's fingers
set sizes {
    chopper {
        M1 {W 1 L 0.15} M3 {W 1 L 0.15} M5 {W 1 L 0.15} M7 {W 1 L 0.15}
        M2 {W 2 L 0.15} M4 {W 2 L 0.15} M6 {W 2 L 0.15} M8 {W 2 L 0.15}
    }
    strongarm {
        M1 {W 4 L 0.15 nf 2} M2 {W 12 L 0.4 nf 2} M3 {W 12 L 0.4 nf 2}
        M4 {W 3 L 0.25} M5 {W 3 L 0.25} M6 {W 3 L 0.25} M7 {W 3 L 0.25}
        M8 {W 1 L 0.15} M9 {W 1 L 0.15} M10 {W 1 L 0.15} M11 {W 1 L 0.15}
        M12n {W 0.42 L 0.15} M12p {W 1 L 0.15} M13n {W 0.42 L 0.15} M13p {W 1 L 0.15}
        M14na {W 0.84 L 0.15} M14nb {W 0.84 L 0.15} M14pa {W 2 L 0.15} M14pb {W 2 L 0.15}
        M15na {W 0.84 L 0.15} M15nb {W 0.84 L 0.15} M15pa {W 2 L 0.15} M15pb {W 2 L 0.15}
        M16na {W 0.42 L 0.15} M16nb {W 0.42 L 0.15} M16pa {W 1 L 0.15} M16pb {W 1 L 0.15}
        M17n {W 0.42 L 0.6} M17p {W 1 L 0.6} M18n {W 0.42 L 0.6} M18p {W 1 L 0.6}
        M19n {W 0.42 L 0.6} M19p {W 1 L 0.6} M20n {W 0.42 L 0.6} M20p {W 1 L 0.6}
        M21n {W 0.84 L 0.15} M21p {W 2 L 0.15}
    }
}

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
snap internal
cd $outdir

# Internal units are 5 nm
proc u {v} {expr {int(round($v * 200.0))}}

# nf is the drawn finger count, 1 where the table gives none
proc size {leaf dev key} {
    set d [dict get $::sizes $leaf $dev]
    if {$key eq "nf" && ![dict exists $d nf]} {return 1}
    dict get $d $key
}
proc nfet {leaf dev args} {dcell $leaf $dev sky130_fd_pr__nfet_01v8 {*}$args}
proc pfet {leaf dev args} {dcell $leaf $dev sky130_fd_pr__pfet_01v8 {*}$args}
proc dcell {leaf dev model args} {
    set nf [size $leaf $dev nf]
    set w [expr {[size $leaf $dev W] / double($nf)}]
    mkcell $model w $w l [size $leaf $dev L] nf $nf guard 1 {*}$args
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Vias with their directional metal enclosures
# via1 on a pad or track (dir h) or on a source or drain strip (dir v)
proc via1 {x y {dir h}} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    if {$dir eq "h"} {
        rect m1 [expr {$x-36}] [expr {$y-26}] [expr {$x+36}] [expr {$y+26}]
    } else {
        rect m1 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
    }
    rect m2 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
}
proc via2 {x y} {
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect m2 [expr {$x-28}] [expr {$y-38}] [expr {$x+28}] [expr {$y+38}]
    rect m3 [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}]
}
proc via3 {x y} {
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect m4 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect m3 [expr {$x-42}] [expr {$y-32}] [expr {$x+42}] [expr {$y+32}]
}

# Read a generated cell back from its file
proc cellrects {cell} {
    load $cell
    save $cell
    load $::leaf
    set rects {}
    set layer ""
    set fixed {}
    set fh [open $cell.mag]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list $layer $a $b $c $d]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
    }
    close $fh
    return [list $rects $fixed]
}

# Generate a device cell once for each parameter set
proc mkcell {model args} {
    set key [list $model {*}$args]
    if {[info exists ::cellof($key)]} {return $::cellof($key)}
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    lassign [cellrects $cell] rects fixed
    set ::rects($cell) $rects
    set ::fixed($cell) $fixed
    set ::cellof($key) $cell
    return $cell
}

# Transform a point of a cell placed at x y
proc tf {orient x y px py} {
    switch $orient {
        0   {list [expr {$x+$px}] [expr {$y+$py}]}
        h   {list [expr {$x-$px}] [expr {$y+$py}]}
        v   {list [expr {$x+$px}] [expr {$y-$py}]}
        180 {list [expr {$x-$px}] [expr {$y-$py}]}
    }
}
proc tfbox {orient x y b} {
    lassign $b x1 y1 x2 y2
    lassign [tf $orient $x $y $x1 $y1] a c
    lassign [tf $orient $x $y $x2 $y2] b d
    list [expr {min($a,$b)}] [expr {min($c,$d)}] [expr {max($a,$b)}] [expr {max($c,$d)}]
}

# Ring box of a cell in an orientation, relative to its origin
proc ringbox {cell orient} {tfbox $orient 0 0 $::fixed($cell)}

# Place a cell and note its strips, gate pads, ring and well
proc place {inst cell x y orient} {
    box values $x $y $x $y
    getcell $cell child 0 0 $orient
    identify $inst
    set strips {}
    set pads {}
    set well {}
    set heads {}
    foreach r $::rects($cell) {
        lassign $r layer x1 y1 x2 y2
        set b [tfbox $orient $x $y [list $x1 $y1 $x2 $y2]]
        lassign $b x1 y1 x2 y2
        set xc [expr {($x1+$x2)/2}]
        set yc [expr {($y1+$y2)/2}]
        switch $layer {
            ndiffc - pdiffc {lappend strips [list $xc $y1 $y2]}
            polycont {lappend pads [list $xc $yc]}
            nwell - pwell {set well $b}
            xpolycontact {lappend heads [list $xc $yc]}
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set ::geo($inst,strips) $strips
    set ::geo($inst,ring) [tfbox $orient $x $y $::fixed($cell)]
    set ::geo($inst,well) $well
    set ::geo($inst,heads) [lsort -integer -index 0 [lsort -integer -index 1 $heads]]
    set ::geo($inst,cell) $cell
    set ::geo($inst,orient) $orient
    set ::geo($inst,origin) [list $x $y]
    if {[llength $strips]} {
        set ymid [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2}]
        set top {}
        set bot {}
        foreach p [lsort -integer -index 0 $pads] {
            if {[lindex $p 1] > $ymid} {lappend top $p} else {lappend bot $p}
        }
        # fingers lie between neighbouring strips
        set tops {}
        set bots {}
        for {set k 0} {$k < [llength $strips] - 1} {incr k} {
            set xl [lindex $strips $k 0]
            set xr [lindex $strips [expr {$k+1}] 0]
            set t {}
            foreach p $top {if {[lindex $p 0] > $xl && [lindex $p 0] < $xr} {set t $p}}
            set b {}
            foreach p $bot {if {[lindex $p 0] > $xl && [lindex $p 0] < $xr} {set b $p}}
            lappend tops $t
            lappend bots $b
        }
        set ::geo($inst,top) $tops
        set ::geo($inst,bot) $bots
    }
}

# Strip k of a device: x and centre y
proc sx {inst k} {lindex $::geo($inst,strips) $k 0}
proc sy {inst k} {
    set s [lindex $::geo($inst,strips) $k]
    expr {([lindex $s 1] + [lindex $s 2]) / 2}
}
# Gate pad of finger k on side top or bot
# (0.1 um out from the pad's centre, to keep its via clear of the strips' vias)
proc gp {inst k side} {
    set p [lindex $::geo($inst,$side) $k]
    if {$p eq ""} {error "$inst finger $k has no $side gate pad"}
    lassign $p x y
    list $x [expr {$side eq "top" ? $y + 20 : $y - 20}]
}
proc ring {inst side} {
    lassign $::geo($inst,ring) x1 y1 x2 y2
    switch $side {left {set x1} right {set x2} bot {set y1} top {set y2}}
}

# Place a row of cells from left to right, gap between ring lines, centred on x = 0
# items: {inst cell orient ?gap-before?}; align: bot, top or mid at y
proc row {items align y {gap 160}} {
    set total 0
    set first 1
    foreach it $items {
        lassign $it inst cell orient g
        if {$g eq ""} {set g $gap}
        lassign [ringbox $cell $orient] x1 y1 x2 y2
        if {!$first} {set total [expr {$total + $g}]}
        set total [expr {$total + $x2 - $x1}]
        set first 0
    }
    set cursor [expr {-$total / 2}]
    set first 1
    foreach it $items {
        lassign $it inst cell orient g
        if {$g eq ""} {set g $gap}
        lassign [ringbox $cell $orient] x1 y1 x2 y2
        if {!$first} {set cursor [expr {$cursor + $g}]}
        set ox [expr {$cursor - $x1}]
        switch $align {
            bot {set oy [expr {$y - $y1}]}
            top {set oy [expr {$y - $y2}]}
            mid {set oy [expr {$y - ($y1 + $y2) / 2}]}
        }
        place $inst $cell $ox $oy $orient
        set cursor [expr {$cursor + $x2 - $x1}]
        set first 0
    }
}

# Routing state of the leaf being drawn
proc leaf_begin {name} {
    set ::leaf $name
    load $name
    foreach v {track tx risers local} {array unset ::$v}
    array set ::risers {}
    set ::m2 {}
    set ::riserlist {}
    set ::trackpitch 104
}

# Tracks of a channel from y0 upwards; each track holds one or more nets
proc channel {ch y0 tracks} {
    set y $y0
    foreach t $tracks {
        foreach net $t {set ::track($ch,$net) $y}
        set y [expr {$y + $::trackpitch}]
    }
    return [expr {$y - $::trackpitch}]
}
proc span {ch net x} {
    if {![info exists ::track($ch,$net)]} {error "no track for $net in $ch"}
    if {[info exists ::tx($ch,$net)]} {
        lassign $::tx($ch,$net) a b
        set ::tx($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set ::tx($ch,$net) [list $x $x]
    }
}

# met2 from a via at a pad to the net's track
proc link {net ch x y {dir h}} {
    set ty $::track($ch,$net)
    via1 $x $y $dir
    via1 $x $ty
    rect m2 [expr {$x-16}] $y [expr {$x+16}] $ty
    span $ch $net $x
    lappend ::m2 [list $net $x $y $ty 16 [list $y $ty]]
}
# met2 between two pads, tapping the net's tracks on the way
proc strap {net x y1 y2 {chs {}} {dir1 v} {dir2 v}} {
    via1 $x $y1 $dir1
    via1 $x $y2 $dir2
    rect m2 [expr {$x-16}] $y1 [expr {$x+16}] $y2
    set vias [list $y1 $y2]
    foreach ch $chs {
        via1 $x $::track($ch,$net)
        span $ch $net $x
        lappend vias $::track($ch,$net)
    }
    lappend ::m2 [list $net $x $y1 $y2 16 $vias]
}
# met1 over gate pads, from x1 to x2 at the pads' height
proc bar {y x1 x2} {
    rect m1 [expr {min($x1,$x2)-46}] [expr {$y-23}] [expr {max($x1,$x2)+46}] [expr {$y+23}]
}
# A ring's own met1 line as a track of its own; local ones do not reach the risers
proc rail {net y x1 x2 {ch ""} {local 0}} {
    if {$ch eq ""} {set ch rail[llength [array names ::track]]}
    set ::track($ch,$net) $y
    span $ch $net $x1
    span $ch $net $x2
    if {$local} {set ::local($ch,$net) 1}
    return $ch
}

# Strips of a device to their nets' tracks; a net may name its own channel as net:channel
proc sd {inst nets ch} {
    set k 0
    foreach n $nets {
        if {$n ne "-"} {
            lassign [split $n :] net c
            if {$c eq ""} {set c $ch}
            link $net $c [sx $inst $k] [sy $inst $k] v
        }
        incr k
    }
}
# Gate pads of a device's fingers on one side to their nets' tracks
proc gates {inst nets side ch} {
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            lassign [gp $inst $k $side] x y
            link $net $ch $x $y
        }
        incr k
    }
}
# Bar over the pads of some fingers out to x; returns the bar's height
proc gbar {inst fingers side xto} {
    set xs [list $xto]
    foreach k $fingers {
        lassign [gp $inst $k $side] x y
        lappend xs $x
    }
    bar $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}
# met2 between the tracks of a net in two channels, in a gap between devices
proc jump {net x cha chb} {
    strap $net $x $::track($cha,$net) $::track($chb,$net) {} h h
    span $cha $net $x
    span $chb $net $x
}
# Top and bottom ring lines of a row, and one well over its PMOS
proc rowheight {items} {
    tcl::mathfunc::max {*}[lmap i $items {
        lassign [ringbox [lindex $i 1] 0] x1 y1 x2 y2
        expr {$y2 - $y1}
    }]
}
proc rowtop {insts} {tcl::mathfunc::max {*}[lmap i $insts {ring $i top}]}
proc rowbot {insts} {tcl::mathfunc::min {*}[lmap i $insts {ring $i bot}]}
proc well {insts} {
    set b {}
    foreach i $insts {
        lassign $::geo($i,well) x1 y1 x2 y2
        if {$b eq ""} {set b [list $x1 $y1 $x2 $y2]; continue}
        lassign $b a c d e
        set b [list [expr {min($a,$x1)}] [expr {min($c,$y1)}] [expr {max($d,$x2)}] [expr {max($e,$y2)}]]
    }
    rect nwell {*}$b
}
proc riser {net x} {
    lappend ::riserlist [list $net $x]
    lappend ::risers($net) $x
}

# Tracks and rails out to the risers, then the risers over the leaf's height
# Different nets' met2 too close, and shared tracks that overlap
proc check_m2 {} {
    set bad {}
    set n [llength $::m2]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::m2 $i] na xa a1 a2 ha va
        set alo [expr {min($a1,$a2)}]
        set ahi [expr {max($a1,$a2)}]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::m2 $j] nb xb b1 b2 hb vb
            if {$na eq $nb} continue
            set dx [expr {abs($xa-$xb)}]
            if {$dx >= 120} continue
            set blo [expr {min($b1,$b2)}]
            set bhi [expr {max($b1,$b2)}]
            set hit 0
            if {$dx < $ha+$hb+28 && $alo < $bhi+28 && $blo < $ahi+28} {set hit 1}
            foreach y $va {if {$dx < 26+$hb+28 && $y+36 > $blo-28 && $y-36 < $bhi+28} {set hit 1}}
            foreach y $vb {if {$dx < 26+$ha+28 && $y+36 > $alo-28 && $y-36 < $ahi+28} {set hit 1}}
            foreach y $va {foreach z $vb {if {$dx < 80 && abs($y-$z) < 100} {set hit 1}}}
            if {$hit} {lappend bad "$na at $xa ($a1..$a2) and $nb at $xb ($b1..$b2)"}
        }
    }
    if {[llength $bad]} {error "$::leaf: met2 too close:\n[join $bad \n]"}
}
proc check_tracks {} {
    set bad {}
    foreach ka [array names ::tx] {
        foreach kb [array names ::tx] {
            if {$ka >= $kb || $::track($ka) != $::track($kb)} continue
            lassign $::tx($ka) a1 a2
            lassign $::tx($kb) b1 b2
            if {$a1 < $b2 + 130 && $b1 < $a2 + 130} {lappend bad "$ka and $kb"}
        }
    }
    if {[llength $bad]} {error "$::leaf: tracks overlap: [join $bad {, }]"}
}

proc leaf_end {ybot ytop ports} {
    foreach r $::riserlist {
        lassign $r net x
        lappend ::m2 [list $net $x $ybot $ytop 32 {}]
    }
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        if {[info exists ::risers($net)] && ![info exists ::local($key)]} {
            foreach rx $::risers($net) {span $ch $net $rx}
        }
    }
    check_m2
    check_tracks
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        lassign $::tx($key) xa xb
        set y $::track($key)
        if {[info exists ::risers($net)] && ![info exists ::local($key)]} {
            foreach rx $::risers($net) {
                set xa [expr {min($xa,$rx)}]
                set xb [expr {max($xb,$rx)}]
                via1 $rx $y
            }
        }
        rect m1 [expr {$xa-36}] [expr {$y-26}] [expr {$xb+36}] [expr {$y+26}]
    }
    foreach r $::riserlist {
        lassign $r net x
        rect m2 [expr {$x-32}] $ybot [expr {$x+32}] $ytop
    }
    # label each port on its first riser
    set n 1
    set ymid [expr {($ybot + $ytop) / 2}]
    foreach net $ports {
        set x [lindex $::risers($net) 0]
        box values [expr {$x-32}] [expr {$ymid-32}] [expr {$x+32}] [expr {$ymid+32}]
        label $net FreeSans 0.2um 0 0 0 c met2
        port make $n
        incr n
    }
}

# Chopper: two 2-finger switches a row, mirrored about x = 0 with the sides swapped
# Strips from the left: bp ap bn | bp an bn. Inner fingers carry ch in the NMOS row and chb
# in the PMOS row; outer fingers the other phase.
proc draw_chopper {name leaf nmodel pmodel n p} {
    leaf_begin $name
    set nw [size $leaf [lindex $n 0] W]
    set nl [size $leaf [lindex $n 0] L]
    set pw [size $leaf [lindex $p 0] W]
    set pl [size $leaf [lindex $p 0] L]
    foreach d $n {if {[size $leaf $d W] != $nw || [size $leaf $d L] != $nl} {error "$name: NMOS switches differ"}}
    foreach d $p {if {[size $leaf $d W] != $pw || [size $leaf $d L] != $pl} {error "$name: PMOS switches differ"}}
    set nc [mkcell $nmodel w $nw l $nl nf 2 guard 1 viagb 100]
    set pc [mkcell $pmodel w $pw l $pl nf 2 guard 1 viagt 100]

    # rows and channels from the bottom
    set c0 [channel bot 100 {chb}]
    set nbot [expr {$c0 + 100}]
    row [list [list nl $nc 0] [list nr $nc h]] bot $nbot 120
    set c1 [channel mid [expr {[ring nl top] + 100}] {bp ch {ap an} bn}]
    row [list [list pl $pc 0] [list pr $pc h]] bot [expr {$c1 + 200}] 120
    set c2 [channel top [expr {[ring pl top] + 100}] {chb}]
    set ytop [expr {$c2 + 100}]

    # one well for both PMOS halves
    lassign $::geo(pl,well) a b c d
    lassign $::geo(pr,well) e f g h
    rect nwell [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]

    # strips straight up from NMOS to PMOS
    set nets {bp ap bn bp an bn}
    set k 0
    foreach dev {l r} {
        for {set s 0} {$s < 3} {incr s} {
            set net [lindex $nets $k]
            set x [sx n$dev $s]
            if {$x != [sx p$dev $s]} {error "$name: NMOS and PMOS strips do not line up"}
            strap $net $x [sy n$dev $s] [sy p$dev $s] {mid}
            incr k
        }
    }

    # gates: inner fingers on top pads, outer ones on bottom pads out to the sides
    set xo [expr {[ring nr right] + 150}]
    set yt [lindex [gp nl 1 top] 1]
    bar $yt [lindex [gp nl 1 top] 0] [lindex [gp nr 0 top] 0]
    link ch mid 0 $yt
    set yb [lindex [gp nl 0 bot] 1]
    bar $yb -$xo [lindex [gp nl 0 bot] 0]
    bar $yb [lindex [gp nr 1 bot] 0] $xo
    link chb bot -$xo $yb
    link chb bot $xo $yb
    set yt [lindex [gp pl 1 top] 1]
    bar $yt [lindex [gp pl 1 top] 0] [lindex [gp pr 0 top] 0]
    link chb top 0 $yt
    set yb [lindex [gp pl 0 bot] 1]
    bar $yb -$xo [lindex [gp pl 0 bot] 0]
    bar $yb [lindex [gp pr 1 bot] 0] $xo
    link ch mid -$xo $yb
    link ch mid $xo $yb

    # supplies on the ring lines
    rail vss [ring nl bot] [ring nl left] [ring nr right] nrail
    rail vdd [ring pl top] [ring pl left] [ring pr right] prail

    # risers, mirrored
    set x [expr {$xo + 200}]
    foreach {l r} {ap an bp bn ch ch chb chb vss vss vdd vdd} {
        riser $l -$x
        riser $r $x
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {ap an bp bn ch chb vdd vss}
}

# StrongARM: input, cross-coupled and precharge pairs mirrored about x = 0, then the SR latch
# and the valid delay with the gates facing each other across the middle channel
proc draw_strongarm {} {
    set L strongarm
    leaf_begin strongarm
    set c(1) [nfet $L M1]
    set c(2) [nfet $L M2 topc 0]
    set c(4) [nfet $L M4 topc 0]
    set c(6) [pfet $L M6 viagb 100 topc 0]
    set c(8) [pfet $L M8 viagb 100 botc 0]
    foreach d {M12n M13n M14na M14nb M15na M15nb M16na M16nb M17n M18n M19n M20n M21n} {
        set c($d) [nfet $L $d viagb 100 botc 0]
    }
    foreach d {M12p M13p M14pa M14pb M15pa M15pb M16pa M16pb M17p M18p M19p M20p M21p} {
        set c($d) [pfet $L $d viagt 100 topc 0]
    }

    # input pair with the tail switch
    set y [channel c0 100 {{inp inn} clk}]
    row [list [list m2 $c(2) 0] [list m1 $c(1) 0] [list m3 $c(2) h]] bot [expr {$y + 100}] 240
    set n1 {m2 m1 m3}
    set y [channel c1 [expr {[rowtop $n1] + 100}] {vss clk tail {xp xn}}]
    sd m2 {xp tail xp} c1
    sd m3 {xn tail xn} c1
    sd m1 {tail vss tail} c1
    set yb [gbar m2 {0 1} bot [sx m2 1]]
    link inp c0 [sx m2 1] $yb
    set yb [gbar m3 {0 1} bot [sx m3 1]]
    link inn c0 [sx m3 1] $yb
    lassign [gp m1 0 bot] x yb
    link clk c0 $x $yb
    set xo [expr {[ring m1 right] + 120}]
    set yt [gbar m1 {1} top $xo]
    link clk c1 $xo $yt

    # cross-coupled NMOS
    row [list [list m4 $c(4) 0] [list m5 $c(4) h]] bot [expr {$y + 100}] 240
    set y [channel c2 [expr {[rowtop {m4 m5}] + 100}] {on op {xp xn}}]
    sd m4 {on:c2 xp} c1
    sd m5 {xn op:c2} c1
    set xo [expr {[ring m4 left] - 120}]
    link op c2 $xo [gbar m4 {0} bot $xo]
    set xo [expr {[ring m5 right] + 120}]
    link on c2 $xo [gbar m5 {0} bot $xo]

    # cross-coupled PMOS and precharge
    set p1 {m6 m10 m8 m9 m11 m7}
    row [list [list m6 $c(6) 0] [list m10 $c(8) 0] [list m8 $c(8) 0 160] \
        [list m9 $c(8) h 240] [list m11 $c(8) h 160] [list m7 $c(6) h]] bot [expr {$y + 200}] 240
    well $p1
    rail vdd [ring m6 bot] [ring m6 left] [ring m7 right] p1rail
    sd m6 {vdd:p1rail on} c2
    sd m10 {vdd:p1rail xp} c2
    sd m8 {vdd:p1rail on} c2
    sd m9 {op vdd:p1rail} c2
    sd m11 {xn vdd:p1rail} c2
    sd m7 {op vdd:p1rail} c2
    set xo [expr {[ring m6 left] - 120}]
    link op c2 $xo [gbar m6 {0} bot $xo]
    set xo [expr {[ring m7 right] + 120}]
    link on c2 $xo [gbar m7 {0} bot $xo]
    set yt [bar [lindex [gp m10 0 top] 1] [lindex [gp m10 0 top] 0] [lindex [gp m11 0 top] 0]]
    set y [channel c3 [expr {[rowtop $p1] + 200}] {clk {set rst} {decb dec} done}]
    link clk c3 0 [lindex [gp m10 0 top] 1]

    # SR latch and the gate that starts the valid delay
    set names {M12 M15a M15b M16a M16b M14b M14a M13}
    set nd {M12n M15na M15nb M16na M16nb M14nb M14na M13n}
    set pd {M12p M15pa M15pb M16pa M16pb M14pb M14pa M13p}
    set items {}
    set pitems {}
    set k 0
    foreach nm $names dn $nd dp $pd {
        set o [expr {$k < 4 ? 0 : "h"}]
        lappend items [list n$nm $c($dn) $o]
        lappend pitems [list p$nm $c($dp) $o]
        incr k
    }
    set n3 [lmap i $items {lindex $i 0}]
    set p3 [lmap i $pitems {lindex $i 0}]
    row $items bot [expr {$y + 100}] 240
    rail vss [ring nM12 bot] [ring nM12 left] [ring nM13 right] n3rail
    set y [channel c4 [expr {[rowtop $n3] + 100}] {{on op} {set rst} dec decb}]
    set ptop [expr {$y + 300 + [rowheight $pitems]}]
    row $pitems top $ptop 240
    well $p3
    rail vdd [ring pM12 top] [ring pM12 left] [ring pM13 right] p3rail
    set y [channel c5 [expr {$ptop + 100}] {{set rst} {M15_m M16_m M14_m} {decb dec} done {d1 d2 d3 d4 valid}}]

    sd nM12 {vss:n3rail set} c3
    sd nM15a {vss:n3rail decb} c3
    sd nM15b {decb vss:n3rail} c3
    sd nM16a {vss:n3rail done} c3
    sd nM16b {done vss:n3rail} c3
    sd nM14b {vss:n3rail dec} c3
    sd nM14a {dec vss:n3rail} c3
    sd nM13 {rst vss:n3rail} c3
    sd pM12 {vdd:p3rail set} c5
    sd pM15a {vdd:p3rail M15_m} c5
    sd pM15b {M15_m decb} c5
    sd pM16a {vdd:p3rail M16_m} c5
    sd pM16b {M16_m done} c5
    sd pM14b {dec M14_m} c5
    sd pM14a {M14_m vdd:p3rail} c5
    sd pM13 {rst vdd:p3rail} c5

    # gates straight across the middle channel
    foreach nm $names net {on set dec set rst decb rst op} {
        set a [gp n$nm 0 top]
        set b [gp p$nm 0 bot]
        strap $net [lindex $a 0] [lindex $a 1] [lindex $b 1] {c4} h h
    }
    # outputs through the gaps, from NMOS drains to PMOS drains
    proc gapx {a b} {expr {([ring $a right] + [ring $b left]) / 2}}
    foreach {net a b} {set nM12 nM15a decb nM15a nM15b dec nM14b nM14a rst nM14a nM13} {
        strap $net [gapx $a $b] $::track(c3,$net) $::track(c5,$net) {c4} h h
        span c3 $net [gapx $a $b]
        span c5 $net [gapx $a $b]
    }
    jump done 0 c3 c5

    # valid delay: five inverters
    set chain {M17 M18 M19 M20 M21}
    set items {}
    set pitems {}
    foreach d $chain {
        lappend items [list n$d $c(${d}n) 0]
        lappend pitems [list p$d $c(${d}p) 0]
    }
    set n4 [lmap i $items {lindex $i 0}]
    set p4 [lmap i $pitems {lindex $i 0}]
    row $items bot [expr {$y + 100}] 240
    rail vss [ring nM17 bot] [ring nM17 left] [ring nM21 right] n4rail
    set y [channel c6 [expr {[rowtop $n4] + 100}] {{done d1 d2 d3 d4}}]
    set ptop [expr {$y + 300 + [rowheight $pitems]}]
    row $pitems top $ptop 240
    well $p4
    rail vdd [ring pM17 top] [ring pM17 left] [ring pM21 right] p4rail
    set y [channel c7 [expr {$ptop + 100}] {{d1 d2 d3 d4 valid}}]
    set in done
    set k 1
    foreach d $chain {
        set out [expr {$d eq "M21" ? "valid" : "d$k"}]
        sd n$d [list vss:n4rail $out] c5
        sd p$d [list vdd:p4rail $out] c7
        set a [gp n$d 0 top]
        set b [gp p$d 0 bot]
        strap $in [lindex $a 0] [lindex $a 1] [lindex $b 1] {c6} h h
        set in $out
        incr k
    }
    jump done [expr {[ring nM17 left] - 120}] c5 c6
    foreach a {M17 M18 M19 M20} b {M18 M19 M20 M21} k {1 2 3 4} {
        strap d$k [gapx n$a n$b] $::track(c5,d$k) $::track(c7,d$k) {c6} h h
        span c5 d$k [gapx n$a n$b]
        span c7 d$k [gapx n$a n$b]
    }
    set ytop [expr {$y + 100}]

    # risers, inputs mirrored
    set xl 0
    foreach i [array names ::geo *,ring] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    set x [expr {$xl + 300}]
    foreach {l r} {inp inn xp xn on op clk dec vss valid vdd vss - vdd} {
        if {$l ne "-"} {riser $l -$x}
        if {$r ne "-"} {riser $r $x}
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {inp inn clk dec valid vdd vss}
}

# Leaves, then the core
if {[catch {
    draw_chopper chopper chopper sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 {M1 M3 M5 M7} {M2 M4 M6 M8}
    draw_strongarm
    writeall force
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: done"
quit -noprompt
