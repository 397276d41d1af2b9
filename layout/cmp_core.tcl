# Comparator core layout

# Device sizes, named as in the schematics: W is the total width, nf the drawn fingers (one where
# none is given), segments the straight pieces of a poly resistor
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
        M22n {W 0.42 L 0.6} M22p {W 1 L 0.6} M23n {W 0.42 L 0.6} M23p {W 1 L 0.6}
    }
    gm1 {
        M1 {W 1 L 0.15} M3 {W 1 L 0.15} M5 {W 1 L 0.15} M7 {W 1 L 0.15}
        M2 {W 2 L 0.15} M4 {W 2 L 0.15} M6 {W 2 L 0.15} M8 {W 2 L 0.15}
        M9 {W 24 L 0.5 nf 4} M10 {W 24 L 0.5 nf 4} M11 {W 14.4 L 1 nf 4}
        M12 {W 4 L 1} M13 {W 2 L 1} M14 {W 8 L 1 nf 2} M15 {W 1 L 1} M16 {W 0.5 L 8}
        M17 {W 4 L 1 nf 2} M18 {W 0.5 L 1} M19 {W 18 L 2 nf 2} M20 {W 18 L 2 nf 2}
        M21 {W 6 L 0.5 nf 2} M22 {W 6 L 0.5 nf 2} M23 {W 4.5 L 2.25 nf 2} M24 {W 4.5 L 2.25 nf 2}
        M25 {W 4 L 0.5 nf 2} M26 {W 4 L 0.5 nf 2} M27 {W 1.5 L 8 nf 2} M28 {W 1.5 L 8 nf 2} M29 {W 9.6 L 1 nf 2}
        M30 {W 2 L 0.5} M31 {W 2 L 0.5} M32 {W 2 L 0.5} M33 {W 2 L 0.5}
        M34 {W 1.6 L 1} M35 {W 1.6 L 1} M36 {W 0.78 L 2.25} M37 {W 0.78 L 2.25}
        M38 {W 1 L 0.15} M39 {W 2 L 0.35}
        M40 {W 0.5 L 0.15} M41 {W 0.5 L 0.15} M42 {W 0.5 L 0.15} M43 {W 0.5 L 0.15}
    }
    dcia {
        M101 {W 1 L 0.15} M103 {W 1 L 0.15} M105 {W 1 L 0.15} M107 {W 1 L 0.15}
        M102 {W 2 L 0.35} M104 {W 2 L 0.35} M106 {W 2 L 0.35} M108 {W 2 L 0.35}
        M109 {W 1 L 0.15} M111 {W 1 L 0.15} M113 {W 1 L 0.15} M115 {W 1 L 0.15}
        M110 {W 2 L 0.35} M112 {W 2 L 0.35} M114 {W 2 L 0.35} M116 {W 2 L 0.35}
        M117 {W 1 L 0.15} M119 {W 1 L 0.15} M121 {W 1 L 0.15} M123 {W 1 L 0.15}
        M118 {W 2 L 0.35} M120 {W 2 L 0.35} M122 {W 2 L 0.35} M124 {W 2 L 0.35}
        M1 {W 1 L 0.15} M2 {W 2 L 0.35} M3 {W 1 L 0.15} M4 {W 2 L 0.35} M5 {W 1 L 0.35} M6 {W 1 L 0.35}
        M7 {W 6.8 L 0.85 nf 2} M8 {W 4 L 0.5} M9 {W 4 L 0.5} M10 {W 16 L 2 nf 2}
        M11 {W 6.8 L 0.85 nf 2} M12 {W 4 L 0.5} M13 {W 4 L 0.5} M14 {W 16 L 2 nf 2}
        M15 {W 4 L 2 nf 2} M16 {W 1 L 1} M17 {W 1 L 1} M18 {W 0.75 L 2} M19 {W 1 L 1} M20 {W 1 L 1}
        M21 {W 0.75 L 2} M22 {W 2.8 L 1} M23 {W 2.8 L 1} M24 {W 10 L 1 nf 2} M25 {W 1.5 L 1}
        M26 {W 0.5 L 2} M27 {W 2 L 1} M28 {W 0.42 L 4} M29 {W 0.42 L 4} M30 {W 0.5 L 2}
        M31 {W 2 L 1} M32 {W 0.42 L 5}
        M33 {W 1 L 0.15} M34 {W 2 L 0.35} M35 {W 1 L 0.15} M36 {W 1 L 0.15} M37 {W 2 L 0.35} M38 {W 1 L 0.15}
        R1 {W 0.35 L 340 segments 8} R2 {W 0.35 L 340 segments 8}
        R3 {W 0.35 L 150 segments 4} R4 {W 0.35 L 150 segments 4}
        C1 {W 22.2 L 22.2} C2 {W 22.2 L 22.2} C3 {W 21 L 21} C4 {W 21 L 21}
        C5 {W 6.0 L 6.0} C6 {W 6.0 L 6.0}
    }
    gm2 {
        M1 {W 4 L 1} M2 {W 4 L 1} M3 {W 3.6 L 1}
        M4 {W 18 L 1 nf 4} M5 {W 18 L 1 nf 4} M6 {W 11.25 L 0.5 nf 3} M7 {W 11.25 L 0.5 nf 3}
        M8 {W 2 L 0.5} M9 {W 2 L 0.5} M10 {W 5.76 L 1} M11 {W 1 L 0.5} M12 {W 1 L 0.5}
        M13 {W 1 L 0.15} M14 {W 2 L 0.35}
        R1 {W 1.41 L 17.35 segments 1} R2 {W 1.41 L 17.35 segments 1}
        R3 {W 0.35 L 270 segments 6} R4 {W 0.35 L 270 segments 6}
        R5 {W 0.35 L 430 segments 10} R6 {W 0.35 L 430 segments 10}
        C1 {W 11 L 11} C2 {W 11 L 11}
    }
}

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
snap internal
source [file join [file dirname [info script]] lib.tcl]
cd $outdir

# Four transmission gates in two rows of 2-finger switches, mirrored about x = 0 with the
# sides swapped. nets names the six strips from the left, as bp ap bn | bp an bn for a chopper.
# Inner fingers carry g in the NMOS row and gb in the PMOS row, outer fingers the other phase.
# Each gate line also runs on the far side of the strips' tracks, so that bp and bn, which
# cross the axis on tracks of their own, see the same neighbours.
proc draw_quad {name leaf nmodel pmodel n p nets g gb mid left right ports} {
    leaf_begin $name
    set mirrored {}
    for {set k 0} {$k < 3} {incr k} {
        set l [lindex $nets $k]
        set r [lindex $nets end-$k]
        if {$l ne $r} {lappend mirrored $l $r}
    }
    pairs mirror $mirrored
    set nw [size $leaf [lindex $n 0] W]
    set nl [size $leaf [lindex $n 0] L]
    set pw [size $leaf [lindex $p 0] W]
    set pl [size $leaf [lindex $p 0] L]
    foreach d $n {if {[size $leaf $d W] != $nw || [size $leaf $d L] != $nl} {error "$name: NMOS switches differ"}}
    foreach d $p {if {[size $leaf $d W] != $pw || [size $leaf $d L] != $pl} {error "$name: PMOS switches differ"}}
    set nc [mkcell $nmodel w $nw l $nl nf 2 guard 1 viagb 100]
    set pc [mkcell $pmodel w $pw l $pl nf 2 guard 1 viagt 100]

    # rows and channels from the bottom
    set c0 [channel bot 100 [list $gb]]
    row [list [list nl $nc 0] [list nr $nc h]] bot [expr {$c0 + 100}] 120
    set c1 [channel mid [expr {[ring nl top] + 100}] $mid]
    set c1 [channel mid2 [expr {$c1 + $::trackpitch}] [list $g]]
    row [list [list pl $pc 0] [list pr $pc h]] bot [expr {$c1 + 200}] 120
    set aligned [expr {$nl == $pl}]
    set tracks [list $gb]
    if {!$aligned} {
        foreach t $mid {if {$t ne $g} {lappend tracks $t}}
        lappend tracks =$gb
    }
    set c2 [channel top [expr {[ring pl top] + 100}] $tracks]
    set ytop [expr {$c2 + 100}]
    well {pl pr}

    # strips straight up from NMOS to PMOS where their lengths match, else each row up to
    # its own channel, the two joined by the risers
    set k 0
    foreach dev {l r} {
        for {set s 0} {$s < 3} {incr s} {
            set net [lindex $nets $k]
            if {$aligned} {
                strap $net [sx n$dev $s] [sy n$dev $s] [sy p$dev $s] {mid}
            } else {
                link $net mid [sx n$dev $s] [sy n$dev $s] v
                link $net top [sx p$dev $s] [sy p$dev $s] v
            }
            incr k
        }
    }

    # gates: inner fingers on top pads, outer ones on bottom pads out to the sides
    set xo [expr {[ring nr right] + 150}]
    set yt [lindex [gp nl 1 top] 1]
    bar $yt [lindex [gp nl 1 top] 0] [lindex [gp nr 0 top] 0]
    link $g mid 0 $yt
    set yb [lindex [gp nl 0 bot] 1]
    bar $yb -$xo [lindex [gp nl 0 bot] 0]
    bar $yb [lindex [gp nr 1 bot] 0] $xo
    link $gb bot -$xo $yb
    link $gb bot $xo $yb
    set yt [lindex [gp pl 1 top] 1]
    bar $yt [lindex [gp pl 1 top] 0] [lindex [gp pr 0 top] 0]
    link $gb top 0 $yt
    set yb [lindex [gp pl 0 bot] 1]
    bar $yb -$xo [lindex [gp pl 0 bot] 0]
    bar $yb [lindex [gp pr 1 bot] 0] $xo
    link $g mid2 -$xo $yb
    link $g mid2 $xo $yb

    # supplies on the ring lines
    rail vss [ring nl bot] [ring nl left] [ring nr right] nrail
    rail vdd [ring pl top] [ring pl left] [ring pr right] prail

    # risers from the inside out
    set x [expr {$xo + 200}]
    foreach l $left r $right {
        if {$l ne ""} {riser $l -$x}
        if {$r ne ""} {riser $r $x}
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop $ports
}

# StrongARM: input, cross-coupled and precharge pairs mirrored about x = 0, then the SR latch
# and the valid delay with the gates facing each other across the middle channel
proc draw_strongarm {} {
    set L strongarm
    leaf_begin strongarm
    pairs mirror {inp inn xp xn on op}
    set c(1) [nfet $L M1]
    set c(2) [nfet $L M2 topc 0]
    set c(4) [nfet $L M4 topc 0]
    set c(6) [pfet $L M6 viagb 100 topc 0]
    set c(8) [pfet $L M8 viagb 100 botc 0]
    foreach d {M12n M13n M14na M14nb M15na M15nb M16na M16nb M17n M18n M19n M20n M21n M22n M23n} {
        set c($d) [nfet $L $d viagb 100 botc 0]
    }
    foreach d {M12p M13p M14pa M14pb M15pa M15pb M16pa M16pb M17p M18p M19p M20p M21p M22p M23p} {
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
    set y [channel c2 [expr {[rowtop {m4 m5}] + 100}] {=vss on op =vss {xp xn}}]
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
    set chain {M17 M18 M19 M20 M22 M23 M21}
    set delays {}
    for {set k 1} {$k < [llength $chain]} {incr k} {lappend delays d$k}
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
    set y [channel c5 [expr {$ptop + 100}] [list {set rst} {M15_m M16_m M14_m} {decb dec} done [concat $delays valid]]]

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

    # valid delay: the chain of inverters, M21 last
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
    set y [channel c6 [expr {[rowtop $n4] + 100}] [list [concat done $delays]]]
    set ptop [expr {$y + 300 + [rowheight $pitems]}]
    row $pitems top $ptop 240
    well $p4
    rail vdd [ring pM17 top] [ring pM17 left] [ring pM21 right] p4rail
    set y [channel c7 [expr {$ptop + 100}] [list [concat $delays valid]]]
    set in done
    foreach d $chain out [concat $delays valid] {
        sd n$d [list vss:n4rail $out] c5
        sd p$d [list vdd:p4rail $out] c7
        set a [gp n$d 0 top]
        set b [gp p$d 0 bot]
        strap $in [lindex $a 0] [lindex $a 1] [lindex $b 1] {c6} h h
        set in $out
    }
    jump done [expr {[ring nM17 left] - 120}] c5 c6
    foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] net $delays {
        strap $net [gapx n$a n$b] $::track(c5,$net) $::track(c7,$net) {c6} h h
        span c5 $net [gapx n$a n$b]
        span c7 $net [gapx n$a n$b]
    }
    set ytop [expr {$y + 100}]

    # risers, inputs mirrored
    set xl 0
    foreach i [array names ::geo *,ring] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    set x [expr {$xl + 300}]
    foreach l {inp xp on vss clk vdd - -} r {inn xn op vss clk dec valid vdd} {
        if {$l ne "-"} {riser $l -$x}
        riser $r $x
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {inp inn clk dec valid vdd vss} {}
}

# Gm2: input pair and loads mirrored about x = 0, reset switches on the axis, CMFB below the
# resistors, Miller capacitors on top
proc draw_gm2 {} {
    set L gm2
    leaf_begin gm2
    set c(4) [nfet $L M4 topc 0 viagt 100]
    set c(13) [mkcell sky130_fd_pr__nfet_01v8_lvt w [size $L M13 W] l [size $L M13 L] nf 1 guard 1 topc 0 viagt 100]
    set c(6) [pfet $L M6 botc 0 viagb 100]
    set c(14) [mkcell sky130_fd_pr__pfet_01v8_lvt w [size $L M14 W] l [size $L M14 L] nf 1 guard 1 botc 0 viagb 100]
    foreach d {M1 M2 M11 M12} {set c($d) [pfet $L $d topc 0 viagt 100]}
    foreach d {M3 M10} {set c($d) [nfet $L $d botc 0 viagb 100]}
    foreach d {M8 M9} {set c($d) [dcell $L $d sky130_fd_pr__nfet_01v8_lvt botc 0 viagb 100]}
    set c(R34) [rescell $L R3 R4]
    set c(R12) [rescell $L R1 R2]
    set c(R56) [rescell $L R5 R6]
    foreach d {C1 C2} {set c($d) [mkcell sky130_fd_pr__cap_mim_m3_1 w [size $L $d W] l [size $L $d L]]}

    pairs mirror {inp inn outp outn zp zn}

    # input pair and its reset switch
    set y [channel c0 100 {{inp inn} prst}]
    set items [list [list m4 $c(4) 0] [list m13 $c(13) 0] [list m5 $c(4) h]]
    set ytop [expr {$y + 100 + [rowheight $items]}]
    row $items top $ytop 240
    rail vss [ring m4 top] [ring m4 left] [ring m5 right] n1rail
    set y [channel c1 [expr {$ytop + 100}] {{outn outp}}]
    set nf [size $L M4 nf]
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {lappend fingers $k}
    foreach i {m4 m5} out {outn outp} in {inp inn} {
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$k % 2 ? "vss:n1rail" : $out}]}
        sd $i $strips c1
        set x [sx $i [expr {$nf / 2}]]
        link $in c0 $x [gbar $i $fingers bot $x]
    }
    sdj m13 {outn outp} c1 100
    gates m13 prst bot c0

    # loads, their reset switch, and the mirrors
    row [list [list m6 $c(6) 0] [list m14 $c(14) 0] [list m7 $c(6) h]] bot [expr {$y + 200}] 240
    rail vdd [ring m6 bot] [ring m6 left] [ring m7 right] p1rail
    sd m6 {vdd:p1rail outn vdd:p1rail outn} c1
    sd m7 {outp vdd:p1rail outp vdd:p1rail} c1
    sdj m14 {outn outp} c1 100
    set y [channel c2 [expr {[rowtop {m6 m14 m7}] + 100}] {pb prstb ibg2 {pa}}]
    link pb c2 [sx m6 2] [gbar m6 {0 1 2} top [sx m6 2]]
    link pb c2 [sx m7 1] [gbar m7 {0 1 2} top [sx m7 1]]
    gates m14 prstb top c2
    set items [list [list m11 $c(M11) 0] [list m1 $c(M1) 0] [list m2 $c(M2) h] [list m12 $c(M12) h]]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240
    well {m6 m14 m7 m11 m1 m2 m12}
    rail vdd [ring m11 top] [ring m11 left] [ring m12 right] p2rail
    gates m11 pa bot c2
    gates m1 ibg2 bot c2
    gates m2 ibg2 bot c2
    gates m12 pb bot c2
    set y [channel c3 [expr {$ytop + 100}] {ibg2 {pa pb} cmref cs}]
    sd m11 {vdd:p2rail pa} c3
    sd m1 {vdd:p2rail ibg2} c3
    sd m2 {cmref vdd:p2rail} c3
    sd m12 {pb vdd:p2rail} c3
    jump pa [expr {[ring m11 left] - 160}] c2 c3
    jump pb [expr {[ring m12 right] + 160}] c2 c3

    # common-mode loop
    set items [list [list m3 $c(M3) 0] [list m8 $c(M8) 0] [list m9 $c(M9) h] [list m10 $c(M10) 0]]
    row $items bot [expr {$y + 200}] 240
    rail vss [ring m3 bot] [ring m3 left] [ring m10 right] n2rail
    sd m3 {vss:n2rail cmref} c3
    sd m8 {pa cs} c3
    sd m9 {cs pb} c3
    sd m10 {cs vss:n2rail} c3
    lassign [resnodes R3 [size $L R3 segments]] t3 b3
    lassign [resnodes R4 [size $L R4 segments]] t4 b4
    lassign [resnodes R5 [size $L R5 segments]] t5 b5
    lassign [resnodes R6 [size $L R6 segments]] t6 b6
    set y [channel c4 [expr {[rowtop {m3 m8 m9 m10}] + 100}] \
        [list cmref {cms half} [concat $b3 $b5] [concat $b4 $b6] vdd _ outp _ outn _ =vdd vss {inp inn}]]
    gates m3 cmref top c4
    gates m8 cms top c4
    gates m9 half top c4
    gates m10 cmref top c4

    # resistors, the Rz pair on the axis and the dividers either side
    row [list [list r12 $c(R12) 0]] bot [expr {$y + 200}]
    lassign [ringbox $c(R34) 0] x1 y1 x2 y2
    place r34 $c(R34) [expr {[ring r12 left] - 320 - $x2}] [expr {$y + 200 - $y1}] 0
    lassign [ringbox $c(R56) 0] x1 y1 x2 y2
    place r56 $c(R56) [expr {[ring r12 right] + 320 - $x1}] [expr {$y + 200 - $y1}] 0
    set y [channel c5 [expr {[rowtop {r34 r12 r56}] + 100}] \
        [list [concat $t3 $t5] [concat $t4 $t6] {zp zn} =vdd _ outn _ outp _ =vdd]]
    resroute r34 R3R4 {R3 cms outp} {R4 cms outn} c4 c5
    resroute r12 R1R2 {R1 inp zp} {R2 inn zn} c4 c5
    resroute r56 R5R6 {R5 half vdd} {R6 half vss} c4 c5

    # Miller capacitors, mirrored
    lassign [cellbox $c(C1) metal3] x1 y1 x2 y2
    set ycap [expr {$y + 700 - $y1}]
    place c1 $c(C1) [expr {-150 - $x2}] $ycap 0
    place c2 $c(C2) [expr {150 + $x2}] $ycap h
    lassign $::geo(c1,plate) px1 py1 px2 py2
    capdrop c1 zp top [expr {$px1 + 300}] c5
    capdrop c1 outn bot [expr {$px2 - 300}] c5
    capdrop c2 zn top [expr {-$px1 - 300}] c5
    capdrop c2 outp bot [expr {-$px2 + 300}] c5
    set ytop [expr {$py2 + 200}]

    set xl 0
    foreach i [array names ::geo *,ring] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    set x [expr {$xl + 300}]
    foreach {l r} {inp inn vss vss outn outp cmref - prst - prstb - ibg2 - vdd vdd} {
        if {$l ne "-"} {riser $l -$x}
        if {$r ne "-"} {riser $r $x}
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {inp inn prst prstb outp outn cmref ibg2 vdd vss} {}
}

# Gm1: folded cascode with the aux pair's 2x2 centroid at the bottom, sinks and cascodes,
# PMOS cascodes and top sources, input pair and CMFB pairs in their own wells, zero switches
proc draw_gm1 {} {
    set L gm1
    draw_quad gm1_zero gm1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 {M1 M3 M5 M7} {M2 M4 M6 M8} \
        {inp gp vcm vcm gn inn} zero zerob {zero {inp inn} {gp gn} vcm} \
        {gp inp zero zerob vcm vss vdd} {gn inn zero zerob vcm vss vdd} {inp inn vcm zero zerob gp gn vdd vss}
    save gm1_zero
    leaf_begin gm1
    pairs mirror {inp inn gp gn auxp auxn fap fan fbp fbn tap tan tbp tbn outp outn fm1 fm2}

    # fold and top nodes on minimum-width met1, because their capacitance sets the recovery
    # from a full-scale input
    foreach n {fap fan fbp fbn tap tan tbp tbn} {set ::twidth($n) 14}
    foreach d {M27 M28} {if {[size $L $d nf] != 2} {error "$d: the aux centroid needs two fingers"}}
    set c(aux) [mkcell sky130_fd_pr__nfet_01v8_lvt w [expr {[size $L M27 W] / 2.0}] l [size $L M27 L] nf 4 guard 1]
    set c(16) [nfet $L M16 botc 0]
    foreach d {M29 M17 M14 M36 M37} {set c($d) [nfet $L $d botc 0 viagb 100]}
    set p2324 [pairrow $L M23 M24 sky130_fd_pr__nfet_01v8 m2324 botc 0 viagb 100]
    foreach {a b} {M25 M26 M21 M22} {
        foreach k {W L nf} {if {[size $L $a $k] != [size $L $b $k]} {error "$a and $b differ"}}
        if {[size $L $a nf] != 2} {error "$a: the cascodes are drawn as two fingers each"}
    }
    set c(M25) [mkcell sky130_fd_pr__nfet_01v8 w [expr {[size $L M25 W] / 2.0}] l [size $L M25 L] nf 1 guard 1 topc 0]
    set c(M21) [mkcell sky130_fd_pr__pfet_01v8_lvt w [expr {[size $L M21 W] / 2.0}] l [size $L M21 L] nf 1 guard 1 botc 0 viagt 100]
    set c(38) [dcell $L M38 sky130_fd_pr__nfet_01v8_lvt topc 0]
    foreach d {M41 M42 M43} {
        foreach k {W L} {if {[size $L $d $k] != [size $L M40 $k]} {error "M40 and $d differ"}}
    }
    set c(40) [mkcell sky130_fd_pr__nfet_01v8_lvt w [size $L M40 W] l [size $L M40 L] nf 1 guard 1 botc 0 viagb 100]
    set c(39) [dcell $L M39 sky130_fd_pr__pfet_01v8_lvt botc 0 viagt 100]
    foreach d {M12 M13 M15 M18 M34 M35} {set c($d) [pfet $L $d topc 0 viagt 100]}
    set p1920 [pairrow $L M19 M20 sky130_fd_pr__pfet_01v8 m1920 topc 0 viagt 100]
    set c(11) [pfet $L M11 botc 0 viagb 100]
    set c(910) [paircell $L M9 M10 sky130_fd_pr__pfet_01v8_lvt botc 0 viagb 100]
    foreach {a b} {M30 M31 M32 M33} {
        foreach k {W L} {if {[size $L $a $k] != [size $L $b $k]} {error "$a and $b differ"}}
        set c($a) [mkcell sky130_fd_pr__pfet_01v8_lvt w [size $L $a W] l [size $L $a L] nf 2 guard 1 botc 0 viagb 100]
    }

    # aux pair: two rows, crossed, with the gates facing each other. Each gate pad is as long as
    # the channel, so the two rows' stubs sit a micron apart on it.
    set y [channel c0 100 {{tap tan} auxs}]
    row [list [list na $c(aux) 0]] bot [expr {$y + 100}] 240
    sd na {tap tap auxs tan tan} c0
    set y [channel c1 [expr {[rowtop {na}] + 100}] {auxp auxn}]
    lassign [ringbox $c(aux) h] x1 y1 x2 y2
    place nb $c(aux) [lindex $::geo(na,origin) 0] [expr {$y + 200 - $y1}] h
    foreach k {1 2} na {auxp auxn} nb {auxn auxp} {
        lassign [gp na $k top] x yt
        link $na c1 [expr {$x - 200}] $yt
        lassign [gp nb $k bot] x yb
        link $nb c1 [expr {$x + 200}] $yb
    }
    dtie na 0 top
    dtie na 3 top
    dtie nb 0 bot
    dtie nb 3 bot
    set y [channel c2 [expr {[ring nb top] + 100}] {=vss _ tap _ tan _ =vss auxs vbpc vbn vbnc cmfb cma fm1 fm2 =vss _ fap _ fan _ =vss}]
    sd nb {tan tan auxs tap tap} c2
    jump auxs [expr {[ring na right] + 200}] c0 c2

    # bias mirror, sinks and CMFB loads, with the fold reset's two stacks mirrored on either side of the sinks
    set items [concat [list [list m29 $c(M29) 0] [list m17 $c(M17) 0] [list m14 $c(M14) 0]] \
        [list [list m40 $c(40) 0] [list m41 $c(40) 0]] $p2324 [list [list m43 $c(40) h] [list m42 $c(40) h]] \
        [list [list m37 $c(M37) 0] [list m36 $c(M36) 0] [list m16 $c(16) 0]]]
    row $items bot [expr {$y + 200}] 240 [lmap i $p2324 {lindex $i 0}]
    set n1 [lmap i $items {lindex $i 0}]
    rail vss [ring m29 bot] [ring m29 left] [ring m16 right] n1rail
    sd m29 {auxs vss:n1rail auxs} c2
    sd m17 {vbpc vss:n1rail vbpc} c2
    sd m14 {vbn vss:n1rail vbn} c2
    sd m37 {cmfb vss:n1rail} c2
    sd m36 {vss:n1rail cma} c2
    sd m16 {vbnc vss:n1rail} c2
    sd m40 {fap fm1} c2
    sd m41 {fm1 fan} c2
    sd m43 {fap fm2} c2
    sd m42 {fm2 fan} c2
    set y [channel c3 [expr {[rowtop $n1] + 100}] {cmfb vbn cma vbnc prst latclk}]
    foreach i {m29 m17 m14} {link vbn c3 [sx $i 1] [gbar $i {0 1} top [sx $i 1]]}
    pairwire $L M23 m2324 vss:n1rail fap fan cmfb cmfb top c2 c3
    gates m37 cmfb top c3
    gates m36 cma top c3
    gates m16 vbnc top c3
    foreach i {m40 m42} {gates $i prst top c3}
    foreach i {m41 m43} {gates $i latclk top c3}

    # CMFB load nodes up through the gaps beside M36
    set xcma [expr {([ring m36 right] + [ring m16 left]) / 2}]
    jump cmfb [expr {([ring m37 right] + [ring m36 left]) / 2}] c2 c3
    jump cma $xcma c2 c3

    # NMOS cascodes, ABBA as single fingers, with the output reset switch between the B halves
    set items [list [list m25a $c(M25) 0] [list m26a $c(M25) 0] [list m38 $c(38) 0] \
        [list m26b $c(M25) h] [list m25b $c(M25) h]]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240
    set y [channel c4 [expr {$ytop + 100}] {=vss _ fbp _ fbn _ =vss outn _ outp =vss _ tbp _ tbn _ =vss}]
    sd m25a {fbp outn} c4
    sd m26a {fbn outp} c4
    sd m38 {outn outp} c4
    sd m26b {outp fbn} c4
    sd m25b {outn fbp} c4
    foreach i {m25a m26a m26b m25b} {gates $i vbnc bot c3}
    gates m38 prst bot c3

    # PMOS cascodes the same way
    set p1 {m21a m22a m39 m22b m21b}
    set items [list [list m21a $c(M21) 0] [list m22a $c(M21) 0] [list m39 $c(39) 0] \
        [list m22b $c(M21) h] [list m21b $c(M21) h]]
    row $items bot [expr {$y + 200}] 240
    rail vdd [ring m21a top] [ring m21a left] [ring m21b right] p1rail
    sd m21a {tbp outn} c4
    sd m22a {tbn outp} c4
    sd m39 {outn outp} c4
    sd m22b {outp tbn} c4
    sd m21b {outn tbp} c4
    set y [channel c5 [expr {[rowtop $p1] + 100}] {prstb vbpc ibg1}]
    foreach i {m21a m22a m22b m21b} {gates $i vbpc top c5}
    gates m39 prstb top c5

    # top sources, mirror and CMFB tails
    set items [concat [list [list m35 $c(M35) 0] [list m18 $c(M18) 0] [list m15 $c(M15) 0]] $p1920 \
        [list [list m13 $c(M13) 0] [list m12 $c(M12) 0] [list m34 $c(M34) 0]]]
    set p2 [lmap i $items {lindex $i 0}]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240 [lmap i $p1920 {lindex $i 0}]
    well [concat $p1 $p2]
    rail vdd [ring m35 top] [ring m35 left] [ring m34 right] p2rail
    set y [channel c6 [expr {$ytop + 100}] {=vdd _ tap _ tan _ =vdd ibg1 vbn vbnc vbpc cs1 cs2 cma src cmfb vdd _ fap _ fan _ =vdd}]
    pairwire $L M19 m1920 vdd:p2rail tap tan ibg1 ibg1 bot c6 c5
    foreach i {m15 m13 m12 m34 m35} {gates $i ibg1 bot c5}
    gates m18 vbpc bot c5
    sd m18 {vdd:p2rail vbpc} c6
    sd m15 {vdd:p2rail vbnc} c6
    sd m13 {vdd:p2rail vbn} c6
    sd m12 {vdd:p2rail ibg1} c6
    sd m34 {cs1 vdd:p2rail} c6
    sd m35 {cs2 vdd:p2rail} c6
    jump vbpc [expr {[ring m18 left] - 160}] c5 c6

    # CMFB load nodes on short jumps past the top sources instead of risers, because the wire
    # on cmfb costs the common-mode loop its margin
    jump cma $xcma c3 c6
    jump cmfb [expr {$xcma + 320}] c3 c6

    # tail, input pair and CMFB pairs, each in its own well
    set items [list [list m11 $c(11) 0] [list m3233 $c(M32) h 440] [list m910 $c(910) 0 440] [list m3031 $c(M30) 0 440]]
    row $items bot [expr {$y + 300}] 440 m910
    set p3 {m11 m3233 m910 m3031}
    sd m11 {src vdd src vdd src} c6
    ringtie m11 bot left vdd c6
    lassign [pairnets $L M9 src fap fan gp gn] strips gnets
    sd m910 $strips c6
    ringtie m910 bot left src c6
    sd m3031 {cma cs1 cmfb} c6
    ringtie m3031 bot right cs1 c6
    sd m3233 {cmfb cs2 cma} c6
    ringtie m3233 bot left cs2 c6
    set y [channel c7 [expr {[rowtop $p3] + 100}] {ibg1 cmref {outn outp} =vdd gp _ gn =vdd}]
    set y [channel c8 [expr {$y + 200}] {{gp gn} {inp inn} vcm zero zerob vdd vss}]
    link ibg1 c7 [sx m11 2] [gbar m11 {0 1 2 3} top [sx m11 2]]
    set nf [llength $gnets]
    gates m910 [lreplace [lreplace $gnets 0 0 -] end end -] top c7
    dtie m910 0 top
    dtie m910 [expr {$nf - 1}] top
    gates m3031 {outp cmref} top c7
    gates m3233 {cmref outn} top c7

    # zero switches on top
    lassign $::cellheight(gm1_zero) zb zt
    placecell zero gm1_zero 0 [expr {$y + 300}]
    foreach n {inp inn vcm zero zerob gp gn vdd vss} {drop zero $n c8}
    jump gp [expr {[ring m910 left] - 160}] c7 c8
    jump gn [expr {[ring m910 right] + 160}] c7 c8
    set ytop [expr {$::geo(zero,ytop) + 100}]

    set xl 0
    foreach i [array names ::geo *,ring] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    foreach r $::geo(zero,risers) {set xl [expr {max($xl, abs([lindex $r 1]))}]}
    set x [expr {$xl + 300}]
    # pairs inside, a risers' pitch and a half apart
    foreach l {inp auxp fap tap fbp tbp vss outn vss vcm zero prst vbn vbpc ibg1 vdd} \
        r {inn auxn fan tan fbn tbn vss outp vss cmref zerob prstb vbnc latclk "" vdd} {
        if {$l ne ""} {riser $l -$x}
        if {$r ne ""} {riser $r $x}
        set x [expr {$x + ($l eq "vss" || [partner $l] eq "" ? 160 : 240)}]
    }
    leaf_end 0 $ytop {inp inn vcm zero zerob prst prstb auxp auxn cmref latclk outp outn fap fan fbp fbn tap tan tbp tbn ibg1 vdd vss} \
        {inp inn fap fan fbp fbn tap tan tbp tbn}
}

# DCIA: telescopic OTA with its CMFB at the bottom, output caps below it, choppers, window
# and reset switches, the resistor pairs and the integrating and window capacitors on top
proc draw_dcia {} {
    set L dcia
    draw_quad dcia_chop dcia sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt \
        {M101 M103 M105 M107 M109 M111 M113 M115 M117 M119 M121 M123} \
        {M102 M104 M106 M108 M110 M112 M114 M116 M118 M120 M122 M124} \
        {bp ap bn bp an bn} ch chb {ch bp {ap an} bn} \
        {ap bp ch chb vss vdd} {an bn ch chb vss vdd} {ap an bp bn ch chb vdd vss}
    leaf_begin dcia
    pairs mirror {auxp auxn op on gp gn cp cn ep en dp dn sp sn wp wn mp mn zp zn ta tb} {prep pren}
    set nl sky130_fd_pr__nfet_01v8_lvt
    set pl sky130_fd_pr__pfet_01v8_lvt
    foreach d {M26 M30 M18 M15 M21 M28 M32} {set c($d) [nfet $L $d topc 0]}
    foreach d {M16 M19} {
        set e [expr {$d eq "M16" ? "M17" : "M20"}]
        foreach k {W L} {if {[size $L $d $k] != [size $L $e $k]} {error "$d and $e differ"}}
        set c($d) [mkcell sky130_fd_pr__nfet_01v8 w [size $L $d W] l [size $L $d L] nf 2 guard 1 botc 0]
    }
    set p711 [pairrow $L M7 M11 sky130_fd_pr__nfet_01v8 m711 botc 0]
    foreach d {M8 M12} {set c($d) [nfet $L $d botc 0]}
    foreach d {M9 M13} {set c($d) [pfet $L $d topc 0 viagt 100]}
    foreach d {M24 M25 M27 M10 M22 M23 M14 M31 M29} {set c($d) [pfet $L $d botc 0 viagb 100]}
    foreach d {M35 M38} {set c($d) [dcell $L $d $nl topc 0]}
    foreach d {M5 M6} {set c($d) [dcell $L $d $pl botc 0 viagt 100]}

    # share one cell and its middle strip between each T's two series switches, so that mp and
    # mn stay a strip of diffusion and a short link each
    foreach {d e} {M1 M33 M3 M36 M2 M34 M4 M37} {
        foreach k {W L} {if {[size $L $d $k] != [size $L $e $k]} {error "$d and $e differ"}}
    }
    foreach d {M1 M3} {set c($d) [mkcell $nl w [size $L $d W] l [size $L $d L] nf 2 guard 1 topc 0]}
    foreach d {M2 M4} {set c($d) [mkcell $pl w [size $L $d W] l [size $L $d L] nf 2 guard 1 botc 0 viagt 100]}
    foreach d {C1 C2 C3 C4 C5 C6} {set c($d) [mkcell sky130_fd_pr__cap_mim_m3_1 w [size $L $d W] l [size $L $d L]]}
    set c(R12) [rescell $L R1 R2]
    set c(R34) [rescell $L R3 R4]

    # output load capacitors at the bottom, mirrored, feeding up
    lassign [cellbox $c(C3) metal3] x1 y1 x2 y2
    place c3 $c(C3) [expr {-300 - $x2}] [expr {100 - $y1}] 0
    place c4 $c(C4) [expr {300 + $x2}] [expr {100 - $y1}] h
    lassign $::geo(c3,plate) px1 py1 px2 py2
    set y [channel c0 [expr {$py2 + 500}] {{auxp auxn} vss nb cmref vcn}]
    capdrop c3 auxp top [expr {$px1 + 300}] c0 up
    capdrop c3 vss bot [expr {$px2 - 300}] c0 up
    capdrop c4 auxn top [expr {-$px1 - 300}] c0 up
    capdrop c4 vss bot [expr {-$px2 + 300}] c0 up

    # tail, CMFB tails and bias sinks
    set n1 {m26 m30 m18 m15 m21 m28 m32}
    set items [list [list m26 $c(M26) 0] [list m30 $c(M30) 0] [list m18 $c(M18) 0] [list m15 $c(M15) 0] \
        [list m21 $c(M21) h] [list m28 $c(M28) 0] [list m32 $c(M32) 0]]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240 m15
    set y [channel c1 [expr {$ytop + 100}] {vss nb vcp vcn cmref {ta tb} tail cmx cmy =vss cp cn =vss}]
    sd m26 {nb vss} c1
    sd m30 {vcp vss} c1
    sd m18 {ta vss} c1
    sd m15 {tail vss tail} c1
    sd m21 {vss tb} c1
    sd m28 {vcn tail} c1
    sd m32 {cmref vss} c1
    foreach i {m26 m30 m18 m21} {gates $i nb bot c0}
    link nb c0 [sx m15 1] [gbar m15 {0 1} bot [sx m15 1]]
    gates m28 vcn bot c0
    gates m32 cmref bot c0

    # input pair in the middle of the two CMFB pairs
    set items [concat [list [list m1617 $c(M16) 0]] $p711 [list [list m1920 $c(M19) h]]]
    row $items bot [expr {$y + 200}] 240
    sd m1617 {cmx ta cmy} c1
    sd m1920 {cmy tb cmx} c1
    set y [channel c2 [expr {[rowtop [lmap i $items {lindex $i 0}]] + 100}] {=vss gp =vss gn =vss cmref {op on} {cp cn}}]
    gates m1617 {op cmref} top c2
    gates m1920 {cmref on} top c2
    pairwire $L M7 m711 tail cp cn gp gn top c1 c2
    jump cp [expr {[ring m1617 left] - 160}] c1 c2
    jump cn [expr {[ring m1920 right] + 160}] c1 c2

    # cascodes
    row [list [list m8 $c(M8) 0] [list m12 $c(M12) h]] bot [expr {$y + 200}] 240
    sd m8 {cp op} c2
    sd m12 {on cn} c2
    set y [channel c3 [expr {[rowtop {m8 m12}] + 100}] {vcn vcp}]
    gates m8 vcn top c3
    gates m12 vcn top c3
    set items [list [list m9 $c(M9) 0] [list m13 $c(M13) h]]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240
    rail vdd [ring m9 top] [ring m9 left] [ring m13 right] p1rail
    gates m9 vcp bot c3
    gates m13 vcp bot c3
    set y [channel c4 [expr {$ytop + 100}] {{op on} {ep en} cmx cmy ibd nb vcn cmref vcp}]
    sd m9 {op ep} c4
    sd m13 {en on} c4

    # loads, CMFB diodes and bias mirrors
    set items [list [list m24 $c(M24) 0] [list m25 $c(M25) 0] [list m27 $c(M27) 0] [list m10 $c(M10) 0] \
        [list m22 $c(M22) 0] [list m23 $c(M23) h] [list m14 $c(M14) h] [list m31 $c(M31) 0] [list m29 $c(M29) 0]]
    set p2 {m24 m25 m27 m10 m22 m23 m14 m31 m29}
    row $items bot [expr {$y + 200}] 240 {m10 m22 m23 m14}
    well [concat {m9 m13} $p2]
    rail vdd [ring m24 bot] [ring m24 left] [ring m29 right] p2rail
    sd m24 {ibd vdd:p2rail ibd} c4
    sd m25 {nb vdd:p2rail} c4
    sd m27 {vcn vdd:p2rail} c4
    sd m10 {vdd:p2rail ep vdd:p2rail} c4
    sd m22 {cmx vdd:p2rail} c4
    sd m23 {vdd:p2rail cmy} c4
    sd m14 {vdd:p2rail en vdd:p2rail} c4
    sd m31 {cmref vdd:p2rail} c4
    sd m29 {vcp vdd:p2rail} c4
    set y [channel c5 [expr {[rowtop $p2] + 100}] {ibd cmy cmx vcp win vdd =vss gp =vss gn =vss op on =vss prep _ pren vss chop chopb}]
    link ibd c5 [sx m24 1] [gbar m24 {0 1} top [sx m24 1]]
    foreach i {m25 m27 m31} {gates $i ibd top c5}
    link cmy c5 [sx m10 1] [gbar m10 {0 1} top [sx m10 1]]
    link cmy c5 [sx m14 1] [gbar m14 {0 1} top [sx m14 1]]
    gates m22 cmx top c5
    gates m23 cmy top c5
    gates m29 vcp top c5

    # choppers: input demodulator, amplifier input, amplifier output
    lassign $::cellheight(dcia_chop) cb ct
    set wch 0
    foreach r $::cellrisers(dcia_chop) {set wch [expr {max($wch, abs([lindex $r 1]))}]}
    set pitch [expr {2 * $wch + 600}]
    set ych [expr {$y + 300}]
    placecell ch2 dcia_chop -$pitch $ych
    placecell ch1 dcia_chop 0 $ych
    placecell ch3 dcia_chop $pitch $ych
    foreach i {ch1 ch2 ch3} {
        foreach n {ch chb vdd vss} as {chop chopb vdd vss} {drop $i $n c5 $as}
    }
    drop ch1 ap c5 prep
    drop ch1 an c5 pren
    drop ch2 bp c5 gp
    drop ch2 bn c5 gn
    drop ch3 ap c5 op
    drop ch3 an c5 on
    set y [channel c6 [expr {$::geo(ch1,ytop) + 200}] {{dp dn} =vss sp sn =vss auxp =vss auxn =vss}]
    rise ch1 bp c6 dp
    rise ch1 bn c6 dn
    rise ch2 ap c6 sp
    rise ch2 an c6 sn
    rise ch3 bp c6 auxp
    rise ch3 bn c6 auxn

    # window T switches with their vcm clamps beside the axis, then the reset switches
    set items [list [list m133 $c(M1) 0] [list m35 $c(M35) 0] [list m38 $c(M38) h] [list m336 $c(M3) h]]
    row $items bot [expr {$y + 300}] 240
    set y [channel c7 [expr {[rowtop {m133 m35 m38 m336}] + 100}] {vcm {dp dn} {mp mn} {wp wn} win {sp sn} {auxp auxn}}]
    sd m133 {dp mp wp} c7
    sd m35 {mp vcm} c7
    sd m38 {vcm mn} c7
    sd m336 {wn mn dn} c7

    # reach each T's outer finger from below and its inner one from above, on one link beside
    # the switch, because the generator alternates the gate pads of short fingers
    set xo [expr {[ring m133 left] - 160}]
    link win c7 $xo [gbar m133 {0} bot $xo]
    link win c7 $xo [gbar m133 {1} top $xo]
    set xo [expr {[ring m336 right] + 160}]
    link win c7 $xo [gbar m336 {1} bot $xo]
    link win c7 $xo [gbar m336 {0} top $xo]
    set items [list [list m5 $c(M5) 0] [list m234 $c(M2) 0] [list m437 $c(M4) h] [list m6 $c(M6) h]]
    row $items bot [expr {$y + 200}] 240
    well {m5 m234 m437 m6}
    sd m5 {auxp sp} c7
    sd m234 {dp mp wp} c7
    sd m437 {wn mn dn} c7
    sd m6 {sn auxn} c7
    set y [channel c8 [expr {[rowtop {m5 m234 m437 m6}] + 100}] {winb rstb vdd}]
    link winb c8 [sx m234 1] [gbar m234 {0 1} top [sx m234 1]]
    link winb c8 [sx m437 1] [gbar m437 {0 1} top [sx m437 1]]
    gates m5 rstb top c8
    gates m6 rstb top c8
    foreach {i side} {m5 left m6 right} {ringtie $i top $side vdd c8}

    # join the clamp gates across the axis and take them up between the PMOS switches
    lassign [gp m35 0 bot] x yb
    bar $yb $x [lindex [gp m38 0 bot] 0]
    link winb c8 0 $yb
    set xj [expr {min([ring m133 left], [ring m5 left]) - 400}]
    foreach {l r} {dp dn sp sn auxp auxn} {
        jump $l $xj c6 c7
        jump $r [expr {-$xj}] c6 c7
        set xj [expr {$xj - 160}]
    }

    # resistor pairs
    foreach k {1 2 3 4} {lassign [resnodes R$k [size $L R$k segments]] t$k b$k}
    set y [channel c9 [expr {$y + 200}] [list =vss sp sn =vss wp wn =vss auxp =vss auxn =vss zp zn =vss [concat $b1 $b3] [concat $b2 $b4]]]
    set items [list [list r12 $c(R12) 0] [list r34 $c(R34) 0]]
    row $items bot [expr {$y + 200}] 400
    set y [channel c10 [expr {[rowtop {r12 r34}] + 100}] [list [concat $t1 $t3] [concat $t2 $t4] =vss sp sn =vss wp wn =vss zp zn =vss]]
    resroute r12 R1R2 {R1 sp wp} {R2 sn wn} c9 c10
    resroute r34 R3R4 {R3 auxp zp} {R4 auxn zn} c9 c10

    # switch nodes up to the resistors' channel, outside the resistors' own jumps
    set xj [expr {min($xj, [ring r12 left] - 880, -[ring r34 right] - 880)}]
    foreach {l r} {sp sn wp wn} {
        jump $l $xj c7 c9
        jump $r [expr {-$xj}] c7 c9
        set xj [expr {$xj - 160}]
    }
    foreach n {sp sn wp wn zp zn} x [list [expr {[ring r12 left] - 400}] [expr {[ring r34 right] + 400}] \
        [expr {[ring r12 left] - 560}] [expr {[ring r34 right] + 560}] \
        [expr {[ring r12 left] - 720}] [expr {[ring r34 right] + 720}]] {jump $n $x c9 c10}

    # integrating and window capacitors, mirrored
    lassign [cellbox $c(C1) metal3] x1 y1 x2 y2
    lassign [cellbox $c(C5) metal3] u1 v1 u2 v2
    set ycap [expr {$y + 700}]
    place c1 $c(C1) [expr {-300 - $x2}] [expr {$ycap - $y1}] 0
    place c2 $c(C2) [expr {300 + $x2}] [expr {$ycap - $y1}] h
    set xc5 [expr {[lindex $::geo(c1,plate) 0] - 300 - $u2}]
    place c5 $c(C5) $xc5 [expr {$ycap - $v1}] 0
    place c6 $c(C6) [expr {-$xc5}] [expr {$ycap - $v1}] h
    lassign $::geo(c1,plate) px1 py1 px2 py2
    capdrop c1 sp top [expr {$px1 + 300}] c10
    capdrop c1 zp bot [expr {$px2 - 300}] c10
    capdrop c2 sn top [expr {-$px1 - 300}] c10
    capdrop c2 zn bot [expr {-$px2 + 300}] c10
    lassign $::geo(c5,plate) px1 py1 px2 py2
    capdrop c5 sp top [expr {$px1 + 300}] c10
    capdrop c5 wp bot [expr {$px2 - 300}] c10
    capdrop c6 sn top [expr {-$px1 - 300}] c10
    capdrop c6 wn bot [expr {-$px2 + 300}] c10
    set ytop [expr {[lindex $::geo(c1,plate) 3] + 200}]

    set xl 0
    foreach i [array names ::geo *,ring] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    foreach i [array names ::geo *,plate] {
        lassign $::geo($i) x1 y1 x2 y2
        set xl [expr {max($xl, -$x1, $x2)}]
    }
    foreach i {ch2 ch3} {foreach r $::geo($i,risers) {set xl [expr {max($xl, abs([lindex $r 1]))}]}}
    set x [expr {$xl + 300}]
    # the latch inputs both on the left, so that their tracks below stop short of this leaf
    foreach l {vss pren prep vss auxp vss op gp vss cmref vcn nb cmx ibd chop win winb rstb vdd vcm} \
        r {"" "" "" vss auxn vss on gn vss vcp cmy "" "" "" chopb win winb rstb vdd ""} {
        if {$l ne ""} {riser $l -$x}
        if {$r ne ""} {riser $r $x}
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {prep pren auxp auxn win winb chop chopb rstb ibd vcm vdd vss} {}
}

# Core: Gm1, Gm2, the latch and the DCIA on one channel below them, the three choppers over
# Gm1 on a channel of their own, ports on the left
proc draw_core {} {
    leaf_begin cmp_core
    set ::twidth(vdd) 100
    set ::twidth(vss) 100
    foreach n {fap fan fbp fbn tap tan tbp tbn} {set ::twidth($n) 14}
    set ports {inp inn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd vss}
    pairs equal {inp inn gip gin fap fan fbp fbn tap tan tbp tbn g1p g1n prep pren auxp auxn}

    # pairs with one extent and a ground shield between and beside their halves, nearest the leaves
    set y [channel tb 100 [concat {vss vdd} [lrange $ports 0 end-2] {cmref =vss _ g1p _ =vss _ g1n _ =vss _ prep _ pren _ =vss _ auxp _ =vss _ auxn _ =vss}]]
    set ybase [expr {$y + 300}]

    # bottom row, left to right
    set x 0
    foreach {inst cell} {gm1 gm1 gm2 gm2 latch strongarm dcia dcia} {
        lassign [extent $cell] a b
        set x [expr {$x - $a}]
        placecell $inst $cell $x $ybase
        set x [expr {$x + $b + 400}]
    }
    foreach n {vcm zero zerob prst prstb latclk auxp auxn cmref ibg1 vdd vss} {drop gm1 $n tb}
    drop gm1 outp tb g1p
    drop gm1 outn tb g1n
    foreach n {prst prstb cmref ibg2 vdd vss} {drop gm2 $n tb}
    foreach {n as} {inp g1p inn g1n outp prep outn pren} {drop gm2 $n tb $as}
    foreach {n as} {inp prep inn pren clk latclk dec dec valid valid vdd vdd vss vss} {drop latch $n tb $as}
    foreach n {prep pren auxp auxn win winb chop chopb rstb ibd vcm vdd vss} {drop dcia $n tb}

    # choppers stacked on Gm1's axis, each over a channel of its own: folding nodes, top
    # sources, then the input chopper
    set xm [lindex $::geo(gm1,origin) 0]
    set y [expr {$::geo(gm1,ytop) + 200}]
    foreach {inst ap an bp bn} {chfold fap fan fbp fbn chtop tap tan tbp tbn chin inp inn gip gin} {
        if {$inst eq "chin"} {
            set tracks {vdd chop chopb vss =vss inp inn =vss _ {gip gin}}
        } else {
            set tracks [list vdd chop chopb vss _ [list $ap $an] _ [list $bp $bn]]
        }
        set y [channel $inst $y $tracks]
        if {$inst eq "chin"} {
            rise gm1 inp chin gip
            rise gm1 inn chin gin
        } else {
            foreach n [list $ap $an $bp $bn] {rise gm1 $n $inst}
        }
        placecell $inst chopper $xm [expr {$y + 300}]
        foreach n {ap an bp bn} {drop $inst $n $inst [set $n]}
        foreach n {ch chb vdd vss} as {chop chopb vdd vss} {drop $inst $n $inst $as}

        # take the ground track as far right of the axis as the pairs reach, for equal coupling
        set reach 0
        foreach r $::geo(gm1,risers) {
            if {[lindex $r 0] in [string map {gip inp gin inn} [list $ap $an $bp $bn]]} {
                set reach [expr {max($reach, abs([lindex $r 1] - $xm))}]
            }
        }
        span $inst vss [expr {$xm + $reach + 100}]
        set y [expr {$::geo($inst,ytop) + 200}]
    }
    set ytop [expr {max($::geo(chin,ytop), $::geo(dcia,ytop), $::geo(gm2,ytop)) + 100}]

    # ports on risers at the left edge, the inputs between two ground risers
    set x [expr {[lindex [extent gm1] 0] + $xm - 300}]
    foreach n [concat [lreverse [lrange $ports 2 end]] {vss inn inp vss}] {
        riser $n $x
        set x [expr {$x - 160}]
    }
    leaf_end 0 $ytop $ports
}

# Leaves, then the core
if {[catch {
    draw_quad chopper chopper sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 {M1 M3 M5 M7} {M2 M4 M6 M8} \
        {bp ap bn bp an bn} ch chb {ch bp {ap an} bn} \
        {ap bp ch chb vss vdd} {an bn ch chb vss vdd} {ap an bp bn ch chb vdd vss}
    draw_strongarm
    draw_gm2
    draw_gm1
    draw_dcia
    draw_core
    writeall force
    load cmp_core
    gds write cmp_core.gds
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: done"
quit -noprompt
