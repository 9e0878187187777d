snap internal
set out build/layout
file mkdir $out
drc off

# --- units and painting ---
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc um {x} { return [expr {$x / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc crect {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# --- pitches ---
set GAP 0.8        ;# guard ring to guard ring
set TRACK 0.7      ;# track pitch
set TW 0.34        ;# track width
set PW 0.8         ;# rail track width

# terminals: net x y m2|m4
set terms {}
set vias {}
proc term {net x y kind} {
    global terms
    lappend terms [list $net $x $y $kind]
}
proc via {type x y} {
    global vias
    lappend vias [list $type $x $y]
}

# --- device cells ---
set cells {}
proc devcell {gen args} {
    global cells
    set key "$gen $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$gen {*}$args]
    }
    return [dict get $cells $key]
}
proc fbox {cell} {
    set fb [cellname list property $cell FIXED_BBOX]
    return [list [um [lindex $fb 0]] [um [lindex $fb 1]] [um [lindex $fb 2]] [um [lindex $fb 3]]]
}
proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

set top cp
load $top
set xcur 0.0
set ROWTOP 0.0
set ybot 0.0

# MOSFET: S D S fingers, gate bus, body
proc mos {name gen w l nf d g s b} {
    global xcur ROWTOP GAP ybot
    set cell [devcell $gen w $w l $l nf $nf botc 0 viagl 100]
    lassign [fbox $cell] x1 y1 x2 y2
    set x0 [expr {$xcur - $x1}]
    set y0 [expr {$ROWTOP - $y2}]
    set ybot [expr {min($ybot, $y0 + $y1)}]
    place $cell $x0 $y0
    set p [expr {$l + 0.29}]
    set ytop [expr {$y0 + $w / 2.0 - 0.155}]
    set yv [expr {$ytop - 0.16}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x0 + ($j - $nf / 2.0) * $p}]
        term [expr {$j % 2 ? $d : $s}] $xs $yv m2
        crect metal1 $xs $yv 0.26 0.32
    }
    # gate bus
    set xg0 [expr {$x0 - ($nf - 1) / 2.0 * $p - max($l / 2.0, 0.145)}]
    set yb [expr {$ytop + 0.30}]
    rect metal1 $xg0 [expr {$yb - 0.13}] [expr {$x0 + $x2 + 0.16}] [expr {$yb + 0.13}]
    term $g [expr {$x0 + $x2}] $yb m2
    # body
    crect metal1 [expr {$x0 + $x1}] $yv 0.26 0.32
    term $b [expr {$x0 + $x1}] $yv m2
    set xcur [expr {$x0 + $x2 + $GAP}]
}

# resistor: n segments of l, a to z
proc res {name l n a z} {
    global xcur ROWTOP GAP
    set cell [devcell sky130_fd_pr__res_high_po_0p35 l $l]
    lassign [fbox $cell] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + $GAP}]
    set y0 [expr {$ROWTOP - $y2}]
    set yt [expr {$y0 + $l / 2.0 + 1.08}]
    set yb [expr {$y0 - $l / 2.0 - 1.08}]
    for {set k 0} {$k < $n} {incr k} {
        set x0 [expr {$xcur - $x1 + $k * $pitch}]
        place $cell $x0 $y0
        # body contact
        set yr [expr {$y0 + $y2 - 0.35}]
        rect locali [expr {$x0 + $x1 - 0.115}] [expr {$yr - 0.2}] [expr {$x0 + $x1 + 0.115}] [expr {$y0 + $y2 + 0.085}]
        crect viali [expr {$x0 + $x1}] $yr 0.17 0.17
        crect metal1 [expr {$x0 + $x1}] $yr 0.26 0.32
        term VSS [expr {$x0 + $x1}] $yr m2
        if {$k > 0} {
            # series joint
            set yj [expr {$k % 2 ? $yb : $yt}]
            rect metal1 [expr {$x0 - $pitch}] [expr {$yj - 0.15}] $x0 [expr {$yj + 0.15}]
        }
    }
    set xl [expr {$xcur - $x1}]
    set xr [expr {$xcur - $x1 + ($n - 1) * $pitch}]
    crect metal1 $xl $yt 0.26 0.32
    term $a $xl $yt m2
    if {$n % 2} {
        # odd count: far end beside
        set xo [expr {$xr + $x2 + 0.4}]
        rect metal1 $xr [expr {$yb - 0.15}] [expr {$xo + 0.13}] [expr {$yb + 0.15}]
        crect metal1 $xo $yb 0.26 0.32
        term $z $xo $yb m2
        set xcur [expr {$xr + $x2 + 0.8 + $GAP}]
    } else {
        crect metal1 $xr $yt 0.26 0.32
        term $z $xr $yt m2
        set xcur [expr {$xr + $x2 + $GAP}]
    }
}

# MIM: both plates up on metal4
proc mim {name w l ttop tbot xc} {
    global ROWTOP
    set cell [devcell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set y0 [expr {$ROWTOP - 0.6 - $l / 2.0 - 0.2}]
    set x0 [expr {$xc + 0.73}]
    place $cell $x0 $y0
    set xt [expr {$x0 - 0.73}]
    term $ttop $xt [expr {$y0 + $l / 2.0 - 0.7}] m4
    term $tbot [expr {$x0 + $w / 2.0 + 0.67}] [expr {$y0 + $l / 2.0}] m4
    return [expr {$x0 + $w / 2.0 + 1.0}]
}

# --- the row ---
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set xcur 0.0
res XRB 12.5 8 VGP VSS
res XRT 13 4 VDDA VGN
mos XMT $N 2.4 4 1 VDDA VDDA VM VSS
mos XMN $N 0.6 4 1 VM VM VSS VSS
mos XRN $NL 2 0.35 1 VGN VGN VM VSS
mos XDT $N 4 2 1 VDDA VDDA DM VSS
mos XDB $N 1 2 1 DM DM VSS VSS
mos XN3 $N 4 1 1 GN GN VSS VSS
mos XN4 $N 4 1 1 GP GN VSS VSS
set xnd $xcur
mos XND $N 4 1 20 DD GN VSS VSS
mos XNS2 $N 3 0.15 1 DM DNB DD VSS
mos XNS1 $N 3 0.15 1 PROP DN DD VSS
mos XSB $N 8 0.15 1 DB RS VSS VSS
mos XFN $NL 2 0.35 14 DA VGN PROP VSS
set xcore $xcur
mos XRS5 $N 1 0.15 1 RSB RS VSS VSS
mos XRS4 $N 1 0.15 1 RS FB VSS VSS
mos XRS3 $N 1 0.15 1 RS REF VSS VSS
set xcur [expr {$xcur + 1.5}]
set xp0 $xcur
set ybot 0.0
mos XRS1 $P 2 0.15 1 RS REF nrs VDDA
mos XRS2 $P 2 0.15 1 nrs FB VDDA VDDA
mos XRS6 $P 2 0.15 1 RSB RS VDDA VDDA
mos XFP $PL 3 0.35 14 DB VGP PROP VDDA
mos XSA $P 4 0.15 1 DA RSB VDDA VDDA
mos XPS1 $P 12 0.15 1 PROP UPB DU VDDA
mos XPS2 $P 12 0.15 1 DM UP DU VDDA
set xpu $xcur
mos XPU $PL 8 1 20 DU GP VDDA VDDA
mos XP4 $PL 8.25 1 1 GP GP VDDA VDDA
mos XRP $PL 3 0.35 1 VGP VGP VM VDDA
mos XP1 $PL 4 1 4 G1 G1 S1 VDDA
mos XP2 $PL 4 1 4 GN G1 S2 VDDA
mos XPB4 $P 16 0.15 1 S1 CPT3 R1D VDDA
mos XPB3 $P 16 0.15 1 R1D CPT2 R1C VDDA
mos XPB2 $P 16 0.15 1 R1C CPT1 R1B VDDA
mos XPB1 $P 16 0.15 1 R1B CPT0 R1A VDDA
mos XPC4 $P 16 0.15 1 S2 CB3 R2D VDDA
mos XPC3 $P 16 0.15 1 R2D CB2 R2C VDDA
mos XPC2 $P 16 0.15 1 R2C CB1 R2B VDDA
mos XPC1 $P 16 0.15 1 R2B CB0 R2A VDDA
foreach k {0 1 2 3} { mos XI${k}P $P 0.84 0.15 1 CB$k CPT$k VDDA VDDA }
set xp1 $xcur
set xcur [expr {$xcur + 1.5}]
foreach k {0 1 2 3} { mos XI${k}N $N 0.42 0.15 1 CB$k CPT$k VSS VSS }
mos XN0 $N 2 2 1 G1 VBN VSS VSS
res XR1E 16.9 1 S1 R1D
res XR1D 8.1 1 R1D R1C
res XR1C 3.7 1 R1C R1B
res XR1B 1.5 1 R1B R1A
res XR1A 21.5 1 R1A VDDA
res XR2E 16.9 1 S2 R2D
res XR2D 8.1 1 R2D R2C
res XR2C 3.7 1 R2C R2B
res XR2B 1.5 1 R2B R2A
res XR2A 21.5 1 R2A VDDA

# one n-well over the p section
rect nwell [expr {$xp0 - 0.4}] [expr {$ybot - 0.4}] [expr {$xp1 - $GAP + 0.4}] [expr {$ROWTOP + 0.4}]

# --- MIMs over the row ---
set xm [mim XCGB 22 22 VGP VSS 11.9]
set xm [mim XCGA 22 22 VGN VSS [expr {$xm + 1.5 + 11.0}]]
set xm [mim XCVM 10 10 VM VSS [expr {$xm + 1.5 + 5.0}]]
set xm [mim XCDM 22 22 DM VSS [expr {$xm + 1.5 + 11.0}]]
set xm [mim XCGN 10 10 GN VSS [expr {max($xm + 1.5 + 5.0, $xnd)}]]
set xm [mim XCP 11.45 11.45 PROP VSS [expr {max($xm + 1.5 + 5.725, $xcore - 5.725)}]]
set xm [mim XCGP 10 10 VDDA GP [expr {max($xm + 1.5 + 5.0, $xpu + 15.0)}]]

# --- channel: own tracks first, then shared ---
set CH0 [expr {$ROWTOP + 1.6}]
foreach t $terms {
    lassign $t n x
    dict lappend xs $n $x
}
set first {PROP DA DB VSS VDDA}
set rest {}
dict for {n v} $xs {
    if {$n ni $first} { lappend rest [list $n [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]] }
}
set ends {}
foreach r [lsort -real -index 1 $rest] {
    lassign $r n xl xr
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] + 1.4 > $xl} { incr k }
    if {$k == [llength $ends]} { lappend ends $xr } else { lset ends $k $xr }
    dict set trk $n $k
}
set y $CH0
foreach n $first {
    set wt [expr {$n eq "VSS" || $n eq "VDDA" ? $PW : $TW}]
    set y [expr {$y + $wt / 2.0}]
    dict set ytr $n $y
    dict set wtr $n $wt
    set y [expr {$y + $wt / 2.0 + $TRACK - $TW}]
}
dict for {n k} $trk {
    dict set ytr $n [expr {$y + $TW / 2.0 + $k * $TRACK}]
    dict set wtr $n $TW
}
set CH1 [expr {$y + [llength $ends] * $TRACK}]
set nets [dict keys $xs]

# stubs
set stubs {}
foreach t $terms {
    lassign $t n x y kind
    set yt [dict get $ytr $n]
    if {$kind eq "m2"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.185}]
        crect metal2 $x $y 0.26 0.32
        crect metal2 $x $yt 0.28 0.37
        via via1 $x $y
        via via2 $x $yt
        set hw 0.14
    } else {
        rect metal4 [expr {$x - 0.24}] [expr {$y - 0.4}] [expr {$x + 0.24}] [expr {$yt + 0.2}]
        via via3 $x $yt
        set hw 0.24
    }
    lappend stubs [list $kind [expr {$x - $hw}] [expr {$x + $hw}] $y $yt $n]
}
# stub clash check
set sorted [lsort -real -index 1 $stubs]
set ns [llength $sorted]
for {set i 0} {$i < $ns} {incr i} {
    lassign [lindex $sorted $i] k1 a1 b1 ya yb n1
    for {set j [expr {$i + 1}]} {$j < $ns} {incr j} {
        lassign [lindex $sorted $j] k2 a2 b2 yc yd n2
        if {$a2 > $b1 + 0.3} break
        if {$k1 eq $k2 && $n1 ne $n2 && $a2 < $b1 + 0.14} {
            puts stderr "stub clash: $n1 and $n2 at x [format %.3f $a1]"
            set clash 1
        }
    }
}
if {[info exists clash]} { quit -noprompt }

# tracks
foreach n $nets {
    set xl [tcl::mathfunc::min {*}[dict get $xs $n]]
    set xr [tcl::mathfunc::max {*}[dict get $xs $n]]
    set yt [dict get $ytr $n]
    set wt [dict get $wtr $n]
    rect metal3 [expr {$xl - 0.5}] [expr {$yt - $wt / 2.0}] [expr {$xr + 0.5}] [expr {$yt + $wt / 2.0}]
}

# vias last
foreach v $vias {
    lassign $v type x y
    switch $type {
        via1 { crect via1 $x $y 0.26 0.26 }
        via2 { crect via2 $x $y 0.28 0.28 }
        via3 { crect via3 $x $y 0.32 0.32 }
    }
}

# --- ports, schematic order ---
set i 0
foreach n {UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA VSS} {
    set xl [tcl::mathfunc::min {*}[dict get $xs $n]]
    set yt [dict get $ytr $n]
    box values [u [expr {$xl - 0.4}]] [u [expr {$yt - 0.1}]] [u [expr {$xl - 0.2}]] [u [expr {$yt + 0.1}]]
    label $n FreeSans 0.1 0 0 0 c metal3
    port make [incr i]
    port use [expr {$n in {VDDA VSS} ? ($n eq "VSS" ? "ground" : "power") : "signal"}]
    port class [expr {$n in {PROP} ? "output" : ($n in {VDDA VSS} ? "bidirectional" : "input")}]
}

select top cell
puts "cp: [llength $terms] terminals, [llength $nets] nets, [expr {[llength $ends] + 5}] tracks, channel [format %.2f [expr {$CH1 - $CH0}]] um"
puts "cp: bbox [box values]"
gds write $out/cp.gds
quit -noprompt
