# Comparator core layout

# Device sizes as in the schematics: W is the total width, nf the schematic's fingers
set sizes {
    chopper {
        M1 {W 1 L 0.15} M3 {W 1 L 0.15} M5 {W 1 L 0.15} M7 {W 1 L 0.15}
        M2 {W 2 L 0.15} M4 {W 2 L 0.15} M6 {W 2 L 0.15} M8 {W 2 L 0.15}
    }
}

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
snap internal
cd $outdir

# Internal units are 5 nm
proc u {v} {expr {int(round($v * 200.0))}}

proc size {leaf dev key} {dict get $::sizes $leaf $dev $key}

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
proc gp {inst k side} {
    set p [lindex $::geo($inst,$side) $k]
    if {$p eq ""} {error "$inst finger $k has no $side gate pad"}
    return $p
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
    foreach v {track tx risers rails} {array unset ::$v}
    array set ::risers {}
    set ::riserlist {}
    set ::raillist {}
    set ::trackpitch 92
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
}
# met2 between two pads, tapping the net's tracks on the way
proc strap {net x y1 y2 {chs {}} {dir1 v} {dir2 v}} {
    via1 $x $y1 $dir1
    via1 $x $y2 $dir2
    rect m2 [expr {$x-16}] $y1 [expr {$x+16}] $y2
    foreach ch $chs {
        via1 $x $::track($ch,$net)
        span $ch $net $x
    }
}
# met1 over gate pads, from x1 to x2 at the pads' height
proc bar {y x1 x2} {
    rect m1 [expr {min($x1,$x2)-46}] [expr {$y-23}] [expr {max($x1,$x2)+46}] [expr {$y+23}]
}
# A ring's own met1 line, which reaches the net's risers
proc rail {net y x1 x2} {
    lappend ::raillist [list $net $y $x1 $x2]
}
proc riser {net x} {
    lappend ::riserlist [list $net $x]
    lappend ::risers($net) $x
}

# Tracks and rails out to the risers, then the risers over the leaf's height
proc leaf_end {ybot ytop ports} {
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        lassign $::tx($key) xa xb
        set y $::track($key)
        if {[info exists ::risers($net)]} {
            foreach rx $::risers($net) {
                set xa [expr {min($xa,$rx)}]
                set xb [expr {max($xb,$rx)}]
                via1 $rx $y
            }
        }
        rect m1 [expr {$xa-36}] [expr {$y-26}] [expr {$xb+36}] [expr {$y+26}]
    }
    foreach r $::raillist {
        lassign $r net y xa xb
        foreach rx $::risers($net) {
            set xa [expr {min($xa,$rx)}]
            set xb [expr {max($xb,$rx)}]
            via1 $rx $y
        }
        rect m1 [expr {$xa-36}] [expr {$y-23}] [expr {$xb+36}] [expr {$y+23}]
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
    rail vss [ring nl bot] [ring nl left] [ring nr right]
    rail vdd [ring pl top] [ring pl left] [ring pr right]

    # risers, mirrored
    set x [expr {$xo + 200}]
    foreach {l r} {ap an bp bn ch ch chb chb vss vss vdd vdd} {
        riser $l -$x
        riser $r $x
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {ap an bp bn ch chb vdd vss}
}

# Leaves, then the core
if {[catch {
    draw_chopper chopper chopper sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 {M1 M3 M5 M7} {M2 M4 M6 M8}
    writeall force
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: done"
quit -noprompt
