# Layout helpers shared by the drawn cells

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

proc boxunion {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    list [expr {min($a1,$b1)}] [expr {min($a2,$b2)}] [expr {max($a3,$b3)}] [expr {max($a4,$b4)}]
}

# Extent of one layer in a cell
proc cellbox {cell layer} {
    set b {}
    foreach r $::rects($cell) {
        if {[lindex $r 0] ne $layer} continue
        set b [expr {$b eq "" ? [lrange $r 1 4] : [boxunion $b [lrange $r 1 4]]}]
    }
    return $b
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
            polycont {lappend pads [list $xc $yc [expr {($x2 - $x1) / 2}]]}
            nwell - pwell {set well $b}
            xpolycontact {lappend heads [list $xc $yc]}
            mimcapcontact {set ::geo($inst,capc) $b}
            metal3 {set m3 [expr {[info exists m3] ? [boxunion $m3 $b] : $b}]}
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set ::geo($inst,strips) $strips
    set ::geo($inst,ring) [tfbox $orient $x $y $::fixed($cell)]
    set ::geo($inst,well) $well
    set ::geo($inst,heads) [lsort -integer -index 0 [lsort -integer -index 1 $heads]]
    if {[info exists m3]} {set ::geo($inst,plate) $m3}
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
    set ::padused($inst,$k,$side) 1
    list $x [expr {$side eq "top" ? $y + 20 : $y - 20}]
}
# Unused gate pads under met1's minimum area grow away from the channel of their device
proc padfill {} {
    foreach key [array names ::geo *,top] {
        set inst [lindex [split $key ,] 0]
        foreach side {top bot} {
            set k 0
            foreach p $::geo($inst,$side) {
                if {$p ne "" && ![info exists ::padused($inst,$k,$side)]} {
                    lassign $p x y hw
                    set w [expr {2 * $hw + 24}]
                    if {$w * 46 < 3320} {
                        set h [expr {int(ceil(3400.0 / $w))}]
                        if {$side eq "top"} {
                            rect m1 [expr {$x-$hw-12}] [expr {$y-23}] [expr {$x+$hw+12}] [expr {$y-23+$h}]
                        } else {
                            rect m1 [expr {$x-$hw-12}] [expr {$y+23-$h}] [expr {$x+$hw+12}] [expr {$y+23}]
                        }
                    }
                }
                incr k
            }
        }
    }
}
proc ring {inst side} {
    lassign $::geo($inst,ring) x1 y1 x2 y2
    switch $side {left {set x1} right {set x2} bot {set y1} top {set y2}}
}

# Place a row of cells from left to right, gap between ring lines, centred on x = 0
# items: {inst cell orient ?gap-before?}; align: bot, top or mid at y
# centre names instances whose extent together is put on the axis instead of the whole row's
proc row {items align y {gap 160} {centre {}}} {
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
    if {[llength $centre]} {
        set c $cursor
        set first 1
        set lo ""
        foreach it $items {
            lassign $it inst cell orient g
            if {$g eq ""} {set g $gap}
            lassign [ringbox $cell $orient] x1 y1 x2 y2
            if {!$first} {set c [expr {$c + $g}]}
            if {[lsearch -exact $centre $inst] >= 0} {
                if {$lo eq ""} {set lo $c}
                set hi [expr {$c + $x2 - $x1}]
            }
            set c [expr {$c + $x2 - $x1}]
            set first 0
        }
        set cursor [expr {$cursor - ($lo + $hi) / 2}]
    }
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
    foreach v {track tx risers local tvias padused twidth shield rails} {array unset ::$v}
    array unset ::geo
    array set ::risers {}
    set ::m2 {}
    set ::riserlist {}
    set ::trackpitch 104
    set ::pairs {}
    set ::equal {}
    set ::balance ""
}

# Differential pairs of the leaf, as p n p n ...; mode mirror balances each pair's tracks as mirror
# images about x = 0, mode equal gives a pair's two tracks one extent, as do the pairs in equal
proc pairs {mode list {equal {}}} {
    set ::balance $mode
    set ::pairs [concat $list $equal]
    set ::equal $equal
}
proc partner {net} {
    set i [lsearch -exact $::pairs $net]
    if {$i < 0} {return ""}
    lindex $::pairs [expr {$i ^ 1}]
}

# Tracks of a channel from y0 upwards; each track holds one or more nets
proc halfwidth {net} {expr {[info exists ::twidth($net)] ? $::twidth($net) : 26}}
# A track =net is a shield of that net, as long as the nearest tracks on either side together,
# and a track _ stays empty
proc channel {ch y0 tracks} {
    set y $y0
    set prev ""
    set keys {}
    set k 0
    foreach t $tracks {
        set t [lmap net $t {string trimleft $net =}]
        set h [tcl::mathfunc::max {*}[lmap net $t {halfwidth $net}]]
        if {$prev ne ""} {set y [expr {$y + $prev + $::trackpitch - 52 + $h}]} else {set y [expr {$y + $h - 26}]}
        if {$t eq "_"} {
            lappend keys {}
            set prev $h
            incr k
            continue
        }
        set row {}
        foreach net $t {
            if {[string index [lindex $tracks $k] 0] eq "="} {
                set key $ch.s$k,$net
                set ::shield($key) $k
            } else {
                set key $ch,$net
            }
            set ::track($key) $y
            lappend row $key
        }
        lappend keys $row
        set prev $h
        incr k
    }
    foreach key [array names ::shield $ch.s*] {
        set k $::shield($key)
        set next {}
        foreach step {-1 1} {
            for {set i [expr {$k + $step}]} {$i >= 0 && $i < [llength $keys]} {incr i $step} {
                if {[llength [lindex $keys $i]]} {
                    lappend next {*}[lindex $keys $i]
                    break
                }
            }
        }
        set ::shield($key) $next
    }
    return $y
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

# A via onto a track; one within a via's pitch of another of its net joins that one on met2
# instead, because two cuts that close break the via spacing. Returns the via's height or "".
proc tvia {ch net x} {
    set ty $::track($ch,$net)
    if {[info exists ::tvias($ch,$net)]} {
        foreach v $::tvias($ch,$net) {
            if {$v == $x} {return $ty}
            if {abs($v - $x) < 80} {
                rect m2 [expr {min($v,$x)-26}] [expr {$ty-36}] [expr {max($v,$x)+26}] [expr {$ty+36}]
                return ""
            }
        }
    }
    lappend ::tvias($ch,$net) $x
    via1 $x $ty
    return $ty
}

# met2 from a via at a pad to the net's track
proc link {net ch x y {dir h}} {
    set ty $::track($ch,$net)
    via1 $x $y $dir
    set v [tvia $ch $net $x]
    rect m2 [expr {$x-16}] $y [expr {$x+16}] $ty
    span $ch $net $x
    lappend ::m2 [list $net $x $y $ty 16 [concat $y $v]]
}
# The same with the via on the track moved out to x = xt along met2, so that two nets drawn close to
# the axis can share one track, one on either side
proc jlink {net ch x y xt {dir v}} {
    set ty $::track($ch,$net)
    via1 $x $y $dir
    rect m2 [expr {$x-16}] $y [expr {$x+16}] $ty
    rect m2 [expr {min($x,$xt)-16}] [expr {$ty-36}] [expr {max($x,$xt)+16}] [expr {$ty+36}]
    set v [tvia $ch $net $xt]
    span $ch $net $xt
    lappend ::m2 [list $net $x $y $ty 16 [list $y]]
    lappend ::m2 [list $net $xt $ty $ty 16 $v]
}
# Strips of a device to a shared track, moving those within reach of the axis out to it
proc sdj {inst nets ch reach} {
    set k 0
    foreach net $nets {
        set x [sx $inst $k]
        if {abs($x) < $reach} {
            jlink $net $ch $x [sy $inst $k] [expr {$x < 0 ? -$reach : $reach}]
        } else {
            link $net $ch $x [sy $inst $k] v
        }
        incr k
    }
}
# met2 between two pads, tapping the net's tracks on the way
proc strap {net x y1 y2 {chs {}} {dir1 v} {dir2 v}} {
    via1 $x $y1 $dir1
    via1 $x $y2 $dir2
    rect m2 [expr {$x-16}] $y1 [expr {$x+16}] $y2
    set vias [list $y1 $y2]
    foreach ch $chs {
        lappend vias {*}[tvia $ch $net $x]
        span $ch $net $x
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
    set ::rails($ch,$net) 1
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
    set ya [tvia $cha $net $x]
    set yb [tvia $chb $net $x]
    rect m2 [expr {$x-16}] $::track($cha,$net) [expr {$x+16}] $::track($chb,$net)
    span $cha $net $x
    span $chb $net $x
    lappend ::m2 [list $net $x $::track($cha,$net) $::track($chb,$net) 16 [concat $ya $yb]]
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
            set dx [expr {abs($xa-$xb)}]
            if {$na eq $nb} {
                # vias of one net must coincide or keep their spacing too
                foreach y $va {foreach z $vb {
                    if {$dx >= 30 && $dx < 80 && abs($y-$z) < 100} {lappend bad "$na vias at $xa and $xb, y $y"}
                }}
                continue
            }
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

# Extents of the tracks of each pair: mirror images about x = 0, or one extent for both. In
# mirror mode a track next to a pair also takes its own mirror image.
proc balance {} {
    if {$::balance eq ""} return
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        set other [partner $net]
        if {$other eq "" || ![info exists ::tx($ch,$other)] || [info exists ::done($key)]} continue
        set ::done($key) 1
        set ::done($ch,$other) 1
        lassign $::tx($key) a b
        lassign $::tx($ch,$other) c d
        if {$net in $::equal} {
            set ::tx($key) [list [expr {min($a,$c)}] [expr {max($b,$d)}]]
            set ::tx($ch,$other) $::tx($key)
        } elseif {$::balance eq "mirror"} {
            set a [expr {min($a, -$d)}]
            set b [expr {max($b, -$c)}]
            set ::tx($key) [list $a $b]
            set ::tx($ch,$other) [list [expr {-$b}] [expr {-$a}]]
        } elseif {$::track($key) != $::track($ch,$other)} {
            set ::tx($key) [list [expr {min($a,$c)}] [expr {max($b,$d)}]]
            set ::tx($ch,$other) $::tx($key)
        }
    }
    array unset ::done
    if {$::balance ne "mirror"} return
    set near {}
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        if {[partner $net] ne ""} {lappend near $::track($key)}
    }
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        if {[partner $net] ne "" || [info exists ::rails($key)] || [info exists ::shield($key)]} continue
        set y $::track($key)
        set next 0
        foreach yp $near {if {abs($yp - $y) <= $::trackpitch + 100} {set next 1}}
        foreach other [array names ::tx] {
            if {$other ne $key && $::track($other) == $y} {set next 0}
        }
        if {!$next} continue
        lassign $::tx($key) a b
        set ::tx($key) [list [expr {min($a, -$b)}] [expr {max($b, -$a)}]]
    }
}

# Risers span the leaf unless tops is given. Then a port's riser starts at the bottom edge, where
# the parent drops to it, a riser named in tops ends at the top edge, and the rest stop at their
# outermost tracks, so that long risers of different nets do not run side by side for nothing.
proc leaf_end {ybot ytop ports {tops *}} {
    padfill
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        if {[info exists ::risers($net)] && ![info exists ::local($key)]} {
            foreach rx $::risers($net) {span $ch $net $rx}
        }
    }
    balance
    foreach key [array names ::shield] {
        lassign [split $key ,] ch net
        set guarded {}
        foreach n $::shield($key) {
            if {[partner [lindex [split $n ,] 1]] ne ""} {lappend guarded $n}
        }
        if {![llength $guarded]} {set guarded $::shield($key)}
        foreach n $guarded {
            if {[info exists ::tx($n)]} {foreach x $::tx($n) {span $ch $net $x}}
        }
        if {[info exists ::risers($net)] && [info exists ::tx($key)]} {
            foreach rx $::risers($net) {span $ch $net $rx}
        }
    }
    foreach key [array names ::tx] {
        lassign [split $key ,] ch net
        if {![info exists ::local($key)]} {lappend ys($net) $::track($key)}
    }
    set reach {}
    foreach r $::riserlist {
        lassign $r net x
        set lo $ybot
        set hi $ytop
        if {$tops ne "*"} {
            if {![info exists ys($net)]} {error "$::leaf: riser $net meets no track"}
            if {[lsearch -exact $tops $net] < 0} {set hi [expr {[tcl::mathfunc::max {*}$ys($net)] + 36}]}
            if {[lsearch -exact $ports $net] < 0} {set lo [expr {[tcl::mathfunc::min {*}$ys($net)] - 36}]}
        }
        lappend reach [list $net $x $lo $hi]
        lappend ::m2 [list $net $x $lo $hi 32 {}]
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
        set hw [halfwidth $net]
        rect m1 [expr {$xa-36}] [expr {$y-$hw}] [expr {$xb+36}] [expr {$y+$hw}]
    }
    foreach r $reach {
        lassign $r net x lo hi
        rect m2 [expr {$x-32}] $lo [expr {$x+32}] $hi
        if {![info exists first($net)]} {set first($net) $r}
    }
    set ::cellrisers($::leaf) $::riserlist
    set ::cellheight($::leaf) [list $ybot $ytop]
    # label each port on its first riser
    set n 1
    foreach net $ports {
        lassign $first($net) net x lo hi
        set ymid [expr {($lo + $hi) / 2}]
        box values [expr {$x-32}] [expr {$ymid-32}] [expr {$x+32}] [expr {$ymid+32}]
        label $net FreeSans 0.2um 0 0 0 c met2
        port make $n
        incr n
    }
}

# Resistor pair in one array of straight segments joined in series, ABBA with a dummy at each
# end, so the segments' heads carry the kit's own lengths. A resistor of n segments starts on a
# bottom head and ends on a bottom head when n is even, on a top head when n is odd.
proc rescell {leaf a b args} {
    set n [size $leaf $a segments]
    if {[size $leaf $b segments] != $n || [size $leaf $b L] != [size $leaf $a L]} {error "$a and $b differ"}
    set w [size $leaf $a W]
    set seg [expr {[size $leaf $a L] / double($n)}]
    if {abs($seg * 200 - round($seg * 200)) > 1e-6} {error "$a: segment length $seg is off the grid"}
    set types {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    if {![dict exists $types $w]} {error "$a: no kit resistor of width $w"}
    set model sky130_fd_pr__res_high_po_[dict get $types $w]
    set order D
    if {$n == 1} {
        append order AB
    } else {
        for {set k 0} {$k < $n / 2} {incr k} {append order ABBA}
    }
    append order D
    set ::resorder($a$b) $order
    mkcell $model w $w l $seg nx [string length $order] guard 1 viagt 100 viagb 100 {*}$args
}
# Series nodes of a resistor, as {top nodes} {bottom nodes}
proc resnodes {name n} {
    set top {}
    set bot {}
    for {set i 1} {$i < $n} {incr i} {
        if {$i % 2} {lappend top ${name}_$i} else {lappend bot ${name}_$i}
    }
    list $top $bot
}
# Join one array's segments; a and b are {name start end}
proc resroute {inst pair a b botch topch} {
    set order $::resorder($pair)
    set heads $::geo($inst,heads)
    foreach spec [list $a $b] letter {A B} {
        lassign $spec name start end
        set pos {}
        for {set k 0} {$k < [string length $order]} {incr k} {
            if {[string index $order $k] eq $letter} {lappend pos $k}
        }
        set n [llength $pos]
        set net $start
        set side bot
        for {set i 0} {$i < $n} {incr i} {
            set k [lindex $pos $i]
            set hb [lindex $heads [expr {2*$k}]]
            set ht [lindex $heads [expr {2*$k+1}]]
            set h [expr {$side eq "bot" ? $hb : $ht}]
            link $net [expr {$side eq "bot" ? $botch : $topch}] {*}$h v
            set side [expr {$side eq "bot" ? "top" : "bot"}]
            set net [expr {$i == $n-1 ? $end : "${name}_[expr {$i+1}]"}]
            set h [expr {$side eq "bot" ? $hb : $ht}]
            link $net [expr {$side eq "bot" ? $botch : $topch}] {*}$h v
        }
    }
    # dummies to the ring's own lines
    lassign $::geo($inst,ring) x1 y1 x2 y2
    set rb [rail vss $y1 $x1 $x2 {} 1]
    set rt [rail vss $y2 $x1 $x2 {} 1]
    foreach k [list 0 [expr {[string length $order] - 1}]] {
        link vss $rb {*}[lindex $heads [expr {2*$k}]] v
        link vss $rt {*}[lindex $heads [expr {2*$k+1}]] v
    }
}

# MIM plates down to m2 below the capacitor: the bottom plate on m3, the top plate on m4
# (other met3 keeps 1.2 um from the plate and 1.34 um from the MIM layer)
proc capdrop {inst net side x ch {dir down}} {
    lassign $::geo($inst,plate) px1 py1 px2 py2
    lassign $::geo($inst,capc) tx1 ty1 tx2 ty2
    set up [expr {$dir eq "up"}]
    set edge [expr {$up ? $py2 : $py1}]
    set s [expr {$up ? 1 : -1}]
    if {$side eq "bot"} {
        set yl [expr {$edge + $s * 160}]
        rect m3 [expr {$x-40}] $yl [expr {$x+40}] [expr {$edge - $s * 40}]
        via2 $x $yl
    } else {
        set yl [expr {$edge + $s * 300}]
        rect m4 [expr {$x-40}] $yl [expr {$x+40}] [expr {($up ? $ty2 : $ty1) - $s * 40}]
        via3 $x $yl
        rect m3 [expr {$x-50}] [expr {$yl-50}] [expr {$x+50}] [expr {$yl+50}]
        via2 $x $yl
    }
    set ty $::track($ch,$net)
    set v [tvia $ch $net $x]
    rect m2 [expr {$x-16}] $ty [expr {$x+16}] $yl
    span $ch $net $x
    lappend ::m2 [list $net $x $yl $ty 16 [concat $yl $v]]
}

# A matched pair as one multi-finger device: each side's fingers in pairs around its own
# drain strips, AABBBBAA between shared source strips, and a dummy finger at each end
proc paircell {leaf a b model args} {
    foreach k {W L nf} {if {[size $leaf $a $k] != [size $leaf $b $k]} {error "$a and $b differ"}}
    set nf [size $leaf $a nf]
    if {$nf % 4} {error "$a: the pair needs a multiple of four fingers"}
    set w [expr {[size $leaf $a W] / double($nf)}]
    mkcell $model w $w l [size $leaf $a L] nf [expr {2 * $nf + 2}] guard 1 {*}$args
}
# Strip and gate nets of such a pair, sources s, drains da and db, gates ga and gb
proc pairnets {leaf a s da db ga gb} {
    set n [expr {[size $leaf $a nf] / 4}]
    set strips [list $s $s]
    set gates [list $s]
    foreach half {1 2} {
        set seq [expr {$half == 1 ? "A B" : "B A"}]
        foreach x $seq {
            for {set i 0} {$i < $n} {incr i} {
                lappend strips [expr {$x eq "A" ? $da : $db}] $s
                lappend gates [expr {$x eq "A" ? $ga : $gb}] [expr {$x eq "A" ? $ga : $gb}]
            }
        }
    }
    lappend strips $s
    lappend gates $s
    list $strips $gates
}
# A matched pair from the size table, as one row of cells: fingers in fours as one paircell,
# otherwise single-finger cells in ABBA groups. Returns the row items, named inst or inst0, inst1...
proc pairrow {leaf a b model inst args} {
    set nf [size $leaf $a nf]
    if {$nf % 4 == 0} {return [list [list $inst [paircell $leaf $a $b $model {*}$args] 0]]}
    foreach k {W L nf} {if {[size $leaf $a $k] != [size $leaf $b $k]} {error "$a and $b differ"}}
    if {$nf % 2} {error "$a: the pair needs an even number of fingers"}
    set w [expr {[size $leaf $a W] / double($nf)}]
    set cell [mkcell $model w $w l [size $leaf $a L] nf 1 guard 1 {*}$args]
    set items {}
    for {set i 0} {$i < 2 * $nf} {incr i} {
        lappend items [list $inst$i $cell [expr {$i < $nf ? 0 : "h"}]]
    }
    return $items
}
# Strips of such a pair to channel ch and its gates on one side to channel gch; a net may
# name its own channel as net:channel
proc pairwire {leaf a inst s da db ga gb side ch gch} {
    set nf [size $leaf $a nf]
    if {$nf % 4 == 0} {
        lassign [pairnets $leaf $a $s $da $db $ga $gb] strips gnets
        sd $inst $strips $ch
        gates $inst [lreplace [lreplace $gnets 0 0 -] end end -] $side $gch
        dtie $inst 0 $side
        dtie $inst [expr {[llength $gnets] - 1}] $side
        return
    }
    for {set i 0} {$i < 2 * $nf} {incr i} {
        set first [expr {[string index ABBA [expr {$i % 4}]] eq "A"}]
        set d [expr {$first ? $da : $db}]
        sd $inst$i [expr {$i < $nf ? [list $d $s] : [list $s $d]}] $ch
        gates $inst$i [list [expr {$first ? $ga : $gb}]] $side $gch
    }
}

# Tie an end dummy finger's gate pad to its outer strip
proc dtie {inst k side} {
    lassign [lindex $::geo($inst,$side) $k] x y
    set last [expr {$k > 0}]
    set st [lindex $::geo($inst,strips) [expr {$last ? $k + 1 : $k}]]
    lassign $st xs y1 y2
    if {$last} {set xa [expr {$x + 12}]; set xb [expr {$xs + 26}]} else {set xa [expr {$xs - 26}]; set xb [expr {$x - 12}]}
    set ym [expr {($y1 + $y2) / 2}]
    if {$side eq "top"} {
        rect m1 $xa [expr {$ym - 36}] $xb [expr {$y + 23}]
    } else {
        rect m1 $xa [expr {$y - 23}] $xb [expr {$ym + 36}]
    }
}
# A ring's met1 line out past one side, then down or up to a track
proc ringtie {inst line side net ch} {
    set y [ring $inst $line]
    set x [expr {$side eq "left" ? [ring $inst left] - 160 : [ring $inst right] + 160}]
    rect m1 [expr {min($x,[ring $inst $side]) - 36}] [expr {$y-23}] [expr {max($x,[ring $inst $side]) + 36}] [expr {$y+23}]
    link $net $ch $x $y
}
# Place a leaf drawn before as a subcell, and drop its risers to this leaf's tracks
proc placecell {inst cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 0
    identify $inst
    set ::geo($inst,risers) [lmap r $::cellrisers($cell) {list [lindex $r 0] [expr {[lindex $r 1] + $x}]}]
    set ::geo($inst,y) [expr {$y + [lindex $::cellheight($cell) 0]}]
    set ::geo($inst,ytop) [expr {$y + [lindex $::cellheight($cell) 1]}]
    set ::geo($inst,origin) [list $x $y]
}
proc rise {inst net ch {as ""}} {drop $inst $net $ch $as ytop}
proc drop {inst net ch {as ""} {edge y}} {
    if {$as eq ""} {set as $net}
    set y $::geo($inst,$edge)
    foreach r $::geo($inst,risers) {
        lassign $r n x
        if {$n ne $net} continue
        set ty $::track($ch,$as)
        set v [tvia $ch $as $x]
        rect m2 [expr {$x-16}] $ty [expr {$x+16}] $y
        span $ch $as $x
        lappend ::m2 [list $as $x $y $ty 16 $v]
    }
}

# Extent of a drawn leaf, from its outermost risers
proc extent {cell} {
    set xs [lmap r $::cellrisers($cell) {lindex $r 1}]
    list [expr {[tcl::mathfunc::min {*}$xs] - 100}] [expr {[tcl::mathfunc::max {*}$xs] + 100}]
}
