# run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/exg_core.tcl
# units are microns

crashbackups stop
drc off
snap internal
cellname delete exg_core
load exg_core -silent

# painting
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a via cut between two metals, with 0.05 um of metal on every side of it; a
# lone Metal2 or Metal3 pad is 0.5 um wide, for its least area
proc pad {layer x y} {
    set hx [expr {$layer in {metal2 metal3} ? 0.25 : 0.15}]
    r $layer [expr {$x - $hx}] [expr {$y - 0.15}] [expr {$x + $hx}] [expr {$y + 0.15}]
}
proc cut {lower via upper x y} {
    pad $lower $x $y
    pad $upper $x $y
    r $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v1 {x y} { cut metal1 via1 metal2 $x $y }
proc v2 {x y} { cut metal2 via2 metal3 $x $y }
proc v3 {x y} { cut metal3 via3 metal4 $x $y }
proc v4 {x y} { cut metal4 via4 metal5 $x $y }
# Via2 on a source strip: its Metal2 runs along the strip, clear of the drains
proc v2s {x y} {
    r metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    r metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# TopVia1, with TopMetal1 0.42 um around the cut and Metal5 0.1 um around it
proc tv1 {x y} {
    r metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc portlabel {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# devices
# the generator puts the finger's drain contacts on the even positions and its
# sources on the odd ones, each with a Metal2 strip. Every device gets three
# terminals: the drains joined by a Metal2 bar under the device, the sources
# by a Metal3 bar across its middle, and the gates by the generator's Metal1
# bar with a via stack above it. Each terminal then rises on Metal4 at its own
# x: gate at the left, source in the middle, drain at the right.
set ::drops {}
proc findlab {name} {
    box values -9999 -9999 -9999 -9999
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == -9999} { return {} }
    return [list [lindex $b 0] [lindex $b 1]]
}
# place a device with the lower-left corner of its box at (x, y); returns its right edge
proc dev {name kind wf l nf dnet gnet snet x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name w $wf l $l nf $nf topc 1 botc 0 conn_gates 1 \
        guard 0 viagate 0 viasrc 100 viadrn 100 doports 1
    set def [instance list celldef $name]
    load $def
    box values 0 0 0 0
    select top cell
    set bb [box values]
    if {$nf == 1} {
        set p0 [findlab D]
        set p1 [findlab S]
    } else {
        set p0 [findlab D0]
        set p1 [findlab S1]
    }
    set pg [findlab G]
    load exg_core
    # a narrow device sits in the middle of a 2 um slot, so that its three
    # Metal4 risers keep their spacing
    set bbw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set shift 0.0
    if {$bbw < 2.0} {
        set shift [expr {(2.0 - $bbw) / 2.0}]
        select cell $name
        move e ${shift}um
        select clear
    }
    set dx [expr {$x + $shift - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    set left $x
    set right [expr {$x + max($bbw, 2.0)}]
    set bottom $y
    set top [expr {$y + [lindex $bb 3] - [lindex $bb 1]}]
    set yc [expr {[lindex $p0 1] + $dy}]
    set x0 [expr {[lindex $p0 0] + $dx}]
    set pitch [expr {[lindex $p1 0] - [lindex $p0 0]}]
    set yg [expr {[lindex $pg 1] + $dy}]
    set xgs [expr {$left + 0.35}]
    set xss [expr {($left + $right) / 2.0}]
    set xds [expr {$right - 0.4}]
    # drains: Metal2 down to a bar under the device
    set ybar [expr {$bottom - 0.55}]
    set xmin $xds; set xmax $xds
    set smin $xss; set smax $xss
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        # a narrow finger's contact pad is under the least Metal1 area: lengthen it downwards
        r metal1 [expr {$xk - 0.15}] [expr {$yc - 0.45}] [expr {$xk + 0.15}] [expr {$yc + 0.1}]
        if {$k % 2 == 0} {
            r metal2 [expr {$xk - 0.1}] [expr {$ybar - 0.15}] [expr {$xk + 0.1}] $yc
            set xmin [expr {min($xmin, $xk)}]; set xmax [expr {max($xmax, $xk)}]
        } else {
            v2s $xk $yc
            set smin [expr {min($smin, $xk)}]; set smax [expr {max($smax, $xk)}]
        }
    }
    r metal2 [expr {$xmin - 0.15}] [expr {$ybar - 0.15}] [expr {$xmax + 0.15}] [expr {$ybar + 0.15}]
    r metal3 [expr {$smin - 0.15}] [expr {$yc - 0.15}] [expr {$smax + 0.15}] [expr {$yc + 0.15}]
    # gates: widen the Metal1 bar upwards and stack up to Metal4 at its left
    set gx0 [expr {$x0 + $pitch / 2.0}]
    set gx1 [expr {$x0 + $pitch * ($nf - 0.5)}]
    if {$nf == 1} { set gx0 [expr {[lindex $pg 0] + $dx}]; set gx1 $gx0 }
    r metal1 [expr {min($gx0 - 0.15, $left + 0.2)}] $yg [expr {max($gx1 + 0.15, $right - 0.2)}] [expr {$yg + 0.75}]
    set ygs [expr {$yg + 0.45}]
    v1 $xgs $ygs
    v2 $xgs $ygs
    v3 $xgs $ygs
    v3 $xss $yc
    v2 $xds $ybar
    v3 $xds $ybar
    lappend ::drops [list $gnet $xgs $ygs] [list $snet $xss $yc] [list $dnet $xds $ybar]
    return [list $right [expr {$ygs + 0.2}]]
}

# rows
# a row is a list of groups {well net devices}: well "-" for NMOS on the
# substrate, or an n-well tied to net. Each group starts with its tap, a strip
# of substrate contact along its bottom, which rises on Metal4 like a terminal.
proc tap {kind x1 x2 y net} {
    if {$kind eq "p"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    r $diff $x1 $y $x2 [expr {$y + 0.6}]
    r $cont [expr {$x1 + 0.2}] [expr {$y + 0.22}] [expr {$x2 - 0.2}] [expr {$y + 0.38}]
    r metal1 [expr {$x1 + 0.1}] [expr {$y + 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.45}]
    set xs [expr {$x1 + 0.45}]
    v1 $xs [expr {$y + 0.3}]
    v2 $xs [expr {$y + 0.3}]
    v3 $xs [expr {$y + 0.3}]
    lappend ::drops [list $net $xs [expr {$y + 0.3}]]
}
proc row {x0 y0 groups} {
    set x $x0
    set top [expr {$y0 + 2.0}]
    foreach group $groups {
        set well [lindex $group 0]
        set gs $x
        set x [expr {$x + 1.2}]
        set gtop [expr {$y0 + 2.0}]
        foreach d [lrange $group 1 end] {
            lassign $d name kind wf l nf dn gn sn
            lassign [dev $name $kind $wf $l $nf $dn $gn $sn $x [expr {$y0 + 1.6}]] right dtop
            set gtop [expr {max($gtop, $dtop)}]
            set x [expr {$right + 1.0}]
        }
        set ge [expr {$x - 0.5}]
        if {$well eq "-"} {
            tap n $gs $ge $y0 VSS
        } else {
            tap p [expr {$gs + 0.4}] $ge $y0 $well
            r nwell $gs [expr {$y0 - 0.4}] [expr {$ge + 0.4}] [expr {$gtop - 0.6}]
            puts [format "well %s %.2f by %.2f um" $well [expr {$ge + 0.4 - $gs}] [expr {$gtop - 0.2 - $y0}]]
        }
        set top [expr {max($top, $gtop)}]
        set x [expr {$ge + 3.0}]
    }
    return [list $x $top]
}

# channels
# every drop collected since the last channel rises (or falls) on Metal4 to
# its net's Metal3 track here. A track runs on to its net's spine, if any.
array set ::spine_x {}
array set ::spine_y {}
# tracks run side by side for up to 300 um: at 1.2 um, not the least 0.6 um,
# neighbours couple some 10 fF instead of 100 fF
set ::pitch 1.2
# the two halves of the circuit, so that each input sees the same neighbours
array set ::mirror {AP AN AN AP INP INN INN INP VREF FB FB VREF RPM RNM RNM RPM X1 X2 X2 X1
    Y1 Y2 Y2 Y1 F1 F2 F2 F1 VG1 VG2 VG2 VG1 S5 S6 S6 S5 QD1 QD2 QD2 QD1 E1 E2 E2 E1
    OTAO PG PG OTAO SERVOP SERVON SERVON SERVOP}
# order nets so that a pair sits at mirrored places, the others in the middle
proc mirrored {nets} {
    set left {}
    set middle {}
    set right {}
    # the inputs take the outer tracks
    if {"AP" in $nets} { set nets [concat AP [lsearch -all -inline -not -exact $nets AP]] }
    foreach n $nets {
        if {$n in $left || $n in $right} continue
        if {[info exists ::mirror($n)] && $::mirror($n) in $nets} {
            lappend left $n
            set right [linsert $right 0 $::mirror($n)]
        } else {
            lappend middle $n
        }
    }
    return [concat $left $middle $right]
}
proc channel {y0} {
    set nets {}
    foreach d $::drops {
        set n [lindex $d 0]
        if {[lsearch $nets $n] < 0} { lappend nets $n }
    }
    set nets [mirrored $nets]
    set i 0
    foreach n $nets {
        # an empty track between an input and its neighbour
        if {$n eq "AN" && $i > 0} { incr i }
        set yt [expr {$y0 + 0.45 + $i * $::pitch}]
        set xa 1e9; set xb -1e9
        foreach d $::drops {
            lassign $d dn dx dy
            if {$dn ne $n} continue
            r metal4 [expr {$dx - 0.15}] [expr {min($dy, $yt) - 0.15}] [expr {$dx + 0.15}] [expr {max($dy, $yt) + 0.15}]
            v3 $dx $yt
            set xa [expr {min($xa, $dx)}]; set xb [expr {max($xb, $dx)}]
        }
        if {[info exists ::spine_x($n)]} {
            set xs $::spine_x($n)
            set xb [expr {max($xb, $xs - 0.45)}]
            v3 [expr {$xs - 0.45}] $yt
            r metal4 [expr {$xs - 0.6}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$yt + 0.15}]
            v4 $xs $yt
            lappend ::spine_y($n) $yt
        }
        r metal3 [expr {$xa - 0.65}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
        set ::track($n) [list $xa $yt]
        incr i
        if {$n eq "AP"} { incr i }
    }
    set ::drops {}
    return [expr {$y0 + 0.45 + $i * $::pitch + 0.45}]
}
proc spines {} {
    foreach n [array names ::spine_y] {
        set ys $::spine_y($n)
        if {[llength $ys] < 1} continue
        set xs $::spine_x($n)
        r metal5 [expr {$xs - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.7}] [expr {$xs + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# capacitor array
# 24 by 12 units of cap_cmim at 11.5 um: a ring of dummies, both plates on VSS,
# around 22 columns of 10 units. Each inner column is one segment, or two, of
# one capacitor: its top plates joined by TopMetal1, its bottom plates by
# Metal5, and each segment leaves from the gap under its lowest unit on two
# Metal4 drops, its bottom plate at -4.5 um (-3 um for an upper segment) from
# the column's middle and its top plate at +4.2 um (+1.7 um).
set ::cpx 13.3
set ::cpy 16.3
proc unit_xy {ax ay c rw} {
    return [list [expr {$ax + 6.35 + $c * $::cpx}] [expr {$ay + 6.35 + $rw * $::cpy}]]
}
proc bridge_v {cx y1 y2} {
    # join the unit centred at y1 to the one at y2 above it
    r metal6 [expr {$cx - 2.0}] [expr {$y1 + 5.5}] [expr {$cx + 2.0}] [expr {$y2 - 5.5}]
    r metal5 [expr {$cx - 2.0}] [expr {$y1 + 6.3}] [expr {$cx + 2.0}] [expr {$y2 - 6.3}]
}
proc bridge_h {x1 x2 cy} {
    r metal6 [expr {$x1 + 5.5}] [expr {$cy - 2.0}] [expr {$x2 - 5.5}] [expr {$cy + 2.0}]
    r metal5 [expr {$x1 + 6.3}] [expr {$cy - 2.0}] [expr {$x2 - 6.3}] [expr {$cy + 2.0}]
}
# leave a segment from the gap under the unit at (cx, cy)
proc exit_seg {cx cy tnet bnet xb xt} {
    set yg [expr {$cy - 6.35 - 1.8}]
    r metal5 [expr {$cx + $xb - 0.3}] [expr {$yg - 0.3}] [expr {$cx + $xb + 0.3}] [expr {$cy - 6.3}]
    v4 [expr {$cx + $xb}] $yg
    lappend ::drops [list $bnet [expr {$cx + $xb}] $yg]
    r metal6 [expr {$cx + $xt - 0.82}] [expr {$yg - 0.82}] [expr {$cx + $xt + 0.82}] [expr {$cy - 5.5}]
    tv1 [expr {$cx + $xt}] $yg
    r metal5 [expr {$cx + $xt - 0.31}] [expr {$yg - 0.31}] [expr {$cx + $xt + 0.85}] [expr {$yg + 0.31}]
    v4 [expr {$cx + $xt + 0.7}] $yg
    lappend ::drops [list $tnet [expr {$cx + $xt + 0.7}] $yg]
}
proc cap_array {ax ay columns} {
    set ncol [expr {[llength $columns] + 2}]
    set nrow 12
    # one generated unit, placed again at every site
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cunit w 11.5 l 11.5 doports 0
    set def [instance list celldef cunit]
    select cell cunit
    delete
    for {set c 0} {$c < $ncol} {incr c} {
        for {set rw 0} {$rw < $nrow} {incr rw} {
            lassign [unit_xy $ax $ay $c $rw] cx cy
            box values [expr {$cx - 6.35}]um [expr {$cy - 6.35}]um [expr {$cx - 6.35}]um [expr {$cy - 6.35}]um
            getcell $def
        }
    }
    # the ring
    for {set c 0} {$c < $ncol - 1} {incr c} {
        foreach rw [list 0 [expr {$nrow - 1}]] {
            lassign [unit_xy $ax $ay $c $rw] x1 cy
            lassign [unit_xy $ax $ay [expr {$c + 1}] $rw] x2 cy
            bridge_h $x1 $x2 $cy
        }
    }
    for {set rw 0} {$rw < $nrow - 1} {incr rw} {
        foreach c [list 0 [expr {$ncol - 1}]] {
            lassign [unit_xy $ax $ay $c $rw] cx y1
            lassign [unit_xy $ax $ay $c [expr {$rw + 1}]] cx y2
            bridge_v $cx $y1 $y2
        }
    }
    lassign [unit_xy $ax $ay 0 0] cx cy
    exit_seg $cx $cy VSS VSS -4.5 3.5
    # the inner columns: each is a list of segments {top bottom units}, from the bottom
    set c 1
    foreach col $columns {
        set rw 1
        set first 1
        foreach seg $col {
            lassign $seg tnet bnet n
            lassign [unit_xy $ax $ay $c $rw] cx cy
            if {$first} { exit_seg $cx $cy $tnet $bnet -4.5 3.5 } else { exit_seg $cx $cy $tnet $bnet -3.0 1.0 }
            for {set k 1} {$k < $n} {incr k} {
                lassign [unit_xy $ax $ay $c [expr {$rw + $k - 1}]] cx y1
                lassign [unit_xy $ax $ay $c [expr {$rw + $k}]] cx y2
                bridge_v $cx $y1 $y2
            }
            incr rw $n
            set first 0
        }
        incr c
    }
    return [list [expr {$ax + $ncol * $::cpx}] [expr {$ay + $nrow * $::cpy}]]
}

# floorplan
# devices: name, kind, finger width, length, fingers, drain, gate, source.
# sizes are the schematics' (epfp_ota, pseudo_res); a device split over
# several instances keeps its finger size and total width.
set P sg13_lv_pmos
set N sg13_lv_nmos
set H sg13_hv_pmos
set rows [list \
    [list \
        [list - [list MF1a $N 0.5 8 6 F1 NBR VSS] [list MF2a $N 0.5 8 6 F2 NBR VSS] \
                [list MF2b $N 0.5 8 6 F2 NBR VSS] [list MF1b $N 0.5 8 6 F1 NBR VSS] \
                [list MF1c $N 0.5 8 6 F1 NBR VSS] [list MF2c $N 0.5 8 6 F2 NBR VSS]]] \
    [list \
        [list - [list MF2d $N 0.5 8 6 F2 NBR VSS] [list MF1d $N 0.5 8 6 F1 NBR VSS] \
                [list MQM1 $N 1 16 5 VG1 QD1 VSS] [list MQM2 $N 1 16 5 VG2 QD2 VSS] \
                [list MBN $N 0.35 6 1 VCN VCN VSS] [list MBPS $N 0.5 8 1 VCP NBR VSS]]] \
    [list \
        [list - [list MS1 $N 15 1 3 VDD X1 Y1] [list MS2 $N 15 1 3 VDD X2 Y2] \
                [list MIS1 $N 0.5 8 1 Y1 NBR VSS] [list MIS1F $N 0.5 8 3 Y1 NBF VSS] \
                [list MIS2F $N 0.5 8 3 Y2 NBF VSS] [list MIS2 $N 0.5 8 1 Y2 NBR VSS] \
                [list M7 $N 1 16 1 VG1 NBF VSS] [list M8 $N 1 16 1 VG2 NBF VSS] \
                [list MQD1 $N 1 16 1 QD1 QD1 VSS] [list MQD2 $N 1 16 1 QD2 QD2 VSS] \
                [list MC1 $N 10 2 4 OTAO VCN F1] [list MC2 $N 10 2 4 PG VCN F2]]] \
    [list \
        [list AP [list M2a $P 10 0.5 5 X2 Y1 T] [list M3a $P 10 0.5 3 F1 VG1 X1] [list M6Ba $P 3 0.5 5 VG2 VG2 S6]] \
        [list AN [list M1a $P 10 0.5 5 X1 Y2 T] [list M4a $P 10 0.5 3 F2 VG2 X2] [list M5Ba $P 3 0.5 5 VG1 VG1 S5]] \
        [list VREF [list SW5 $P 4 0.13 1 S5 EMG VREF] [list SW6 $P 4 0.13 1 S6 EMG VREF]] \
        [list SERVOP [list MQ1 $P 16 4 1 QD1 VSS QS]] \
        [list SERVON [list MQ2 $P 16 4 1 QD2 VSS QS]] \
        [list VREF [list RP1 $H 0.3 20 1 RPM RPM AP] [list RP2 $H 0.3 20 1 RPM RPM VREF]] \
        [list FB [list RN1 $H 0.3 20 1 RNM RNM AN] [list RN2 $H 0.3 20 1 RNM RNM FB]]] \
    [list \
        [list AN [list M1b $P 10 0.5 5 X1 Y2 T] [list M4b $P 10 0.5 3 F2 VG2 X2] \
                 [list M5Bb $P 3 0.5 4 VG1 VG1 S5] [list M5A $P 3 0.5 1 VG1 VG1 VREF]] \
        [list AP [list M2b $P 10 0.5 5 X2 Y1 T] [list M3b $P 10 0.5 3 F1 VG1 X1] \
                 [list M6Bb $P 3 0.5 4 VG2 VG2 S6] [list M6A $P 3 0.5 1 VG2 VG2 VREF]] \
        [list VDD [list MT $P 2 2 24 T PBR VDD] [list MQT $P 2 2 2 QS PBF VDD] \
                  [list MPC1 $P 10 2 4 OTAO VCP E1] [list MPC2 $P 10 2 4 PG VCP E2] \
                  [list MP1 $P 8 2 1 E1 PG VDD] [list MP2 $P 8 2 1 E2 PG VDD] \
                  [list MBNS $P 2 2 1 VCN PBR VDD] [list MBP $P 0.3 10 1 VCP VCP VDD]]]]

# Cin+ (INP to AP) and Cin- (INN to AN) in columns of ten, mirrored about the
# middle so that both have their centroid there; the two middle columns hold
# CL (VSS to OTAO) under Cf+ (VREF to AP) and Cf- (FB to AN).
set cp [list [list INP AP 10]]
set cn [list [list INN AN 10]]
set half [list $cp $cn $cn $cp $cp $cn $cn $cp $cp $cn]
set columns [concat $half \
    [list [list [list VSS OTAO 8] [list VREF AP 2]] [list [list VSS OTAO 8] [list FB AN 2]]] \
    [lreverse [lmap col $half {expr {$col eq $cp ? $cn : $cp}}]]]
set cap_nets {INP INN VREF FB VSS AP AN OTAO}

# nets that meet more than one channel get a spine
set seen {}
foreach rw $rows {
    set ns {}
    foreach group $rw {
        set w [lindex $group 0]
        lappend ns [expr {$w eq "-" ? "VSS" : $w}]
        foreach d [lrange $group 1 end] { lappend ns {*}[lrange $d 5 7] }
    }
    lappend seen {*}[lsort -unique $ns]
}
lappend seen {*}$cap_nets
set k 0
set spx0 340.0
foreach n [mirrored [lsort -unique $seen]] {
    if {[llength [lsearch -all $seen $n]] > 1} {
        set ::spine_x($n) [expr {$spx0 + $k * 1.0}]
        set ::spine_y($n) {}
        incr k
    }
}

set y 0.0
set right 0.0
foreach rw $rows {
    lassign [row 0.0 $y $rw] rx top
    set right [expr {max($right, $rx)}]
    set y [expr {[channel [expr {$top + 0.6}]] + 1.5}]
}
# the capacitor array's channel, then the array above it
set ychan $y
set ay [expr {$ychan + [llength $cap_nets] * $::pitch + 3.0}]
lassign [cap_array 0.0 $ay $columns] ar at
channel $ychan
spines
puts "rows right $right, array right $ar, spines from $spx0, top $at"

# ports, labelled on their spine, or else on their track
foreach n {VDD VSS INP INN VREF OTAO FB AP AN PBR NBR NBF PBF EMG SERVOP SERVON} {
    if {[info exists ::spine_x($n)]} {
        portlabel $n metal5 $::spine_x($n) [expr {[tcl::mathfunc::min {*}$::spine_y($n)] - 0.45}]
    } else {
        lassign $::track($n) xa yt
        portlabel $n metal3 [expr {$xa - 0.45}] $yt
    }
}
select top cell
gds write exg_core.gds
quit -noprompt
