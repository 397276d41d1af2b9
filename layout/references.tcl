# Bias and common-mode reference layout

# Device sizes, named as in the schematics: W is the total width, nf the drawn fingers (one where
# none is given), segments the straight pieces of a poly resistor
set sizes {
    bias {
        M1 {W 2 L 2} M2 {W 2 L 2} M8 {W 2 L 2}
        M3 {W 2 L 2} M4 {W 8 L 2 nf 4} M11 {W 4 L 2} M13 {W 4 L 2} M15 {W 4 L 2}
        M5a {W 0.42 L 8} M5b {W 0.42 L 8} M5c {W 0.42 L 8} M5d {W 0.42 L 8}
        M6 {W 1 L 1} M7 {W 0.42 L 1} M9 {W 0.42 L 4}
        M10 {W 4 L 0.5} M12 {W 4 L 0.5} M14 {W 4 L 0.5}
        R1 {W 0.35 L 27.5 segments 1}
    }
    vcm_gen {
        R1 {W 0.35 L 30 segments 2} R2 {W 0.35 L 30 segments 2}
        C {W 42.5 L 42.5}
    }
}

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
snap internal
source [file join [file dirname [info script]] lib.tcl]
cd $outdir

# Constant-gm bias: M4 in two halves about M3 over the resistor's node at the bottom, the NMOS
# mirrors, the cascodes, then the PMOS mirror about M2 and the start-up chain; the resistor
# stands beside the rows on the right. Every device keeps its schematic's fingers, so the
# extracted netlist simulates as the schematic does.
proc draw_bias {} {
    set L bias
    leaf_begin bias
    if {[size $L M4 nf] != 4} {error "M4: the halves about M3 need four fingers"}
    set c(M4) [mkcell sky130_fd_pr__nfet_01v8 w [expr {[size $L M4 W] / 4.0}] l [size $L M4 L] nf 2 \
        guard 1 botc 0 viagb 100]
    foreach d {M3 M6 M7 M9 M10 M11 M12 M13 M14 M15} {set c($d) [nfet $L $d botc 0 viagb 100]}
    foreach d {M1 M2 M8} {set c($d) [pfet $L $d topc 0 viagt 100]}
    foreach d {M5b M5c M5d} {
        foreach k {W L} {if {[size $L $d $k] != [size $L M5a $k]} {error "$d differs from M5a"}}
    }
    set c(M5) [mkcell sky130_fd_pr__pfet_01v8 w [size $L M5a W] l [size $L M5a L] nf 4 guard 1 topc 0 viagt 100]
    set c(R1) [mkcell sky130_fd_pr__res_high_po_0p35 w [size $L R1 W] l [size $L R1 L] nx 3 \
        guard 1 viagt 100 viagb 100]

    # M4 about M3, with the start-up pull-downs at the ends
    set y [channel c0 100 {rs}]
    set ra {m6 m4a m3 m4b m7}
    row [list [list m6 $c(M6) 0] [list m4a $c(M4) 0] [list m3 $c(M3) 0] [list m4b $c(M4) h] [list m7 $c(M7) 0]] \
        bot [expr {$y + 200}] 240
    set y [channel c1 [expr {[rowtop $ra] + 100}] {nbias kick pbias}]
    rail vss [ring m6 bot] [ring m6 left] [ring m7 right] arail
    foreach i {m4a m4b} side {right left} {
        sd $i {rs pbias:c1 rs} c0
        set xo [expr {$side eq "right" ? [ring $i right] + 120 : [ring $i left] - 120}]
        link nbias c1 $xo [gbar $i {0 1} top $xo]
    }
    sd m3 {vss:arail nbias} c1
    gates m3 nbias top c1
    sd m6 {vss:arail kick} c1
    gates m6 nbias top c1
    sd m7 {pbias vss:arail} c1
    gates m7 kick top c1

    # output mirrors
    set rb {m11 m13 m15}
    row [list [list m11 $c(M11) 0] [list m13 $c(M13) 0] [list m15 $c(M15) 0]] bot [expr {$y + 200}] 240
    rail vss [ring m11 bot] [ring m11 left] [ring m15 right] brail
    set y [channel c2 [expr {[rowtop $rb] + 100}] {nbias m1 m2 m3}]
    foreach i $rb m {m1 m2 m3} {
        sd $i [list vss:brail $m] c2
        gates $i nbias top c2
    }

    # cascodes and their gate diode
    set rc {m10 m12 m14 m9}
    row [list [list m10 $c(M10) 0] [list m12 $c(M12) 0] [list m14 $c(M14) 0] [list m9 $c(M9) 0]] \
        bot [expr {$y + 200}] 240
    rail vss [ring m10 bot] [ring m10 left] [ring m9 right] crail
    set y [channel c3 [expr {[rowtop $rc] + 100}] {ibg1 ibg2 ibd ncas pbias nbias kick vss}]
    foreach i {m10 m12 m14} m {m1 m2 m3} out {ibg1 ibg2 ibd} {
        sd $i [list $m:c2 $out] c3
        set xo [expr {[ring $i right] + 120}]
        link ncas c3 $xo [gbar $i {0} top $xo]
    }
    sd m9 {ncas vss:crail} c3
    gates m9 ncas top c3

    # PMOS mirror about M2 and the start-up chain in one well
    set rd {m1 m2 m8 m5}
    set items [list [list m1 $c(M1) 0] [list m2 $c(M2) 0] [list m8 $c(M8) h] [list m5 $c(M5) 0]]
    set ytop [expr {$y + 200 + [rowheight $items]}]
    row $items top $ytop 240
    well $rd
    rail vdd [ring m1 top] [ring m1 left] [ring m5 right] drail
    sd m1 {nbias vdd:drail} c3
    sd m2 {pbias vdd:drail} c3
    sd m8 {ncas vdd:drail} c3
    foreach i {m1 m2 m8} {gates $i pbias bot c3}
    sd m5 {vdd:drail - - - kick} c3
    set x [sx m5 2]
    link vss c3 $x [gbar m5 {0 1 2 3} bot $x]

    # resistor beside the rows, its ring on the bottom rail of the first row
    set all [concat $ra $rb $rc $rd]
    set xr 0
    foreach i $all {set xr [expr {max($xr, [ring $i right])}]}
    lassign [ringbox $c(R1) 0] x1 y1 x2 y2
    place r1 $c(R1) [expr {$xr + 400 - $x1}] [expr {[ring m3 bot] - $y1}] 0
    span arail vss [ring r1 right]
    set rt [rail vss [ring r1 top] [ring r1 left] [ring r1 right] {} 1]
    set heads $::geo(r1,heads)
    link rs c0 {*}[lindex $heads 2] v
    link vss $rt {*}[lindex $heads 3] v
    foreach k {0 4} {
        link vss arail {*}[lindex $heads $k] v
        link vss $rt {*}[lindex $heads [expr {$k + 1}]] v
    }
    set ytop [expr {max([ring m1 top], [ring r1 top]) + 100}]

    # risers on the left
    set xl 0
    foreach i $all {set xl [expr {min($xl, [ring $i left])}]}
    set x [expr {$xl - 300}]
    foreach net {ibg1 ibg2 ibd kick pbias nbias vss vdd} {
        riser $net $x
        set x [expr {$x - 160}]
    }
    leaf_end 0 $ytop {ibg1 ibg2 ibd vdd vss}
}

# A plate's via stack from m2 up to m4
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
}

# Common-mode reference: the divider pair in the top left place of a five by four array of MIM
# plates, with the vcm plates in the column below it and the vref plates in the other four.
# The bottom plates join on met3 across the gaps, the top plates on met4 down each column,
# and the vref columns on a met4 bus above the array.
proc draw_vcm_gen {} {
    set L vcm_gen
    leaf_begin vcm_gen
    set c(R) [rescell $L R1 R2]
    set c(C) [mkcell sky130_fd_pr__cap_mim_m3_1 w [size $L C W] l [size $L C L]]

    # divider, ABBA with a dummy at each end
    set y [channel c0 100 {vref vcm vss}]
    row [list [list r $c(R) 0]] bot [expr {$y + 200}]
    set y [channel c1 [expr {[ring r top] + 100}] {R1_1 R2_1}]
    resroute r R1R2 {R1 vref vcm} {R2 vcm vss} c0 c1
    ringtie r bot right vss c0
    set ytop [expr {$y + 100}]
    set x [expr {[ring r right] + 300}]
    foreach net {vref vcm vss} {
        set xr($net) $x
        riser $net $x
        set x [expr {$x + 160}]
    }
    leaf_end 0 $ytop {}

    # plates on a pitch of the met3 plate and the kit's 1.2 um spacing; the vcm stack lands on
    # its column's top plate, clear of the bottom plate's via3 strip on the right of each unit
    lassign [cellbox $c(C) metal3] p1 q1 p2 q2
    lassign [cellbox $c(C) mimcapcontact] t1 u1 t2 u2
    set px [expr {$p2 - $p1 + 240}]
    set py [expr {$q2 - $q1 + 240}]
    set x0 [expr {$xr(vcm) - $t2 + 200}]
    set y3 [expr {$py - $q2 - 600}]
    for {set col 0} {$col < 5} {incr col} {
        set xc($col) [expr {$x0 + $col * $px}]
    }
    for {set r 0} {$r < 4} {incr r} {
        set yc($r) [expr {$y3 - (3 - $r) * $py}]
    }
    set n 0
    foreach col {0 1 2 3 4} {
        foreach r {0 1 2 3} {
            if {$col == 0 && $r == 3} continue
            place c[incr n] $c(C) $xc($col) $yc($r) 0
        }
    }

    # bottom plates joined across the gaps
    for {set col 0} {$col < 4} {incr col} {
        set top [expr {$col == 0 ? $yc(2) : $yc(3)}]
        rect m3 [expr {$xc($col) + $p2}] [expr {$yc(0) + $q1}] [expr {$xc([expr {$col + 1}]) + $p1}] [expr {$top + $q2}]
    }
    for {set r 0} {$r < 3} {incr r} {
        set left [expr {$r == 2 ? $xc(1) : $xc(0)}]
        rect m3 [expr {$left + $p1}] [expr {$yc($r) + $q2}] [expr {$xc(4) + $p2}] [expr {$yc([expr {$r + 1}]) + $q1}]
    }

    # top plates joined down each column, the vref columns on the bus
    set ybus [expr {$yc(3) + $q2 + 100}]
    foreach col {0 1 2 3 4} {
        set last [expr {$col == 0 ? 2 : 3}]
        for {set r 0} {$r < $last} {incr r} {
            rect m4 [expr {$xc($col) + $t1 - 1}] [expr {$yc($r) + $u2 + 1}] [expr {$xc($col) + $t2 + 1}] [expr {$yc([expr {$r + 1}]) + $u1 - 1}]
        }
        if {$col > 0} {
            rect m4 [expr {$xc($col) + $t1 - 1}] [expr {$yc(3) + $u2 + 1}] [expr {$xc($col) + $t2 + 1}] [expr {$ybus + 400}]
        }
    }
    rect m4 [expr {$xr(vref) - 40}] $ybus [expr {$xc(4) + $t2 + 1}] [expr {$ybus + 400}]

    # divider to the plates: vref up to the bus, vcm down to its column, vss onto a tab of the
    # bottom plate beside it
    stack $xr(vref) [expr {$ytop - 60}]
    rect m4 [expr {$xr(vref) - 40}] [expr {$ytop - 100}] [expr {$xr(vref) + 40}] $ybus
    stack $xr(vcm) 60
    rect m4 [expr {$xr(vcm) - 40}] [expr {$yc(2) + $u2 + 1}] [expr {$xr(vcm) + 40}] 100
    set ym [expr {$ytop / 2}]
    rect m3 [expr {$xr(vss) - 80}] [expr {$ym - 300}] [expr {$xc(1) + $p1}] [expr {$ym + 300}]
    via2 $xr(vss) $ym

    # ports on the plates' metal
    set k 1
    foreach net {vref vcm vss} layer {met4 met4 met3} b [list \
        [list $xc(2) [expr {$ybus + 200}]] \
        [list $xc(0) [expr {($yc(0) + $yc(1)) / 2}]] \
        [list [expr {($xc(0) + $xc(1)) / 2}] [expr {$yc(0)}]]] {
        lassign $b x y
        box values [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
        label $net FreeSans 0.2um 0 0 0 c $layer
        port make $k
        incr k
    }
}

if {[catch {
    draw_bias
    draw_vcm_gen
    writeall force
    foreach cell {bias vcm_gen} {
        load $cell
        gds write $cell.gds
    }
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "layout: done"
quit -noprompt
