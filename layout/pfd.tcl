# The PFD drawn as one row of single-finger devices under metal3 tracks.
drc off
snap internal
units internal
load pfd -force
cellname rename [cellname list self] pfd

# rows and rails (um)
set vss_y 0.4 ;# VSS rail centre
set ntop 7.4 ;# n diffusions' top
set trk0 3.25 ;# first track
set pitch_t 1.2 ;# track pitch
set pbot 8.7 ;# p diffusions' bottom
set vdd_y 17.7 ;# VDDD rail centre
set x0 1.0 ;# first column

proc u {v} { return [expr {round($v * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# device cells, gate contact inward
proc devcell {t w l} {
    global defs gate_dy diff_lo diff_hi
    set key $t/$w/$l
    if {[info exists defs($key)]} { return $defs($key) }
    box 0 0 0 0
    if {$t eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 tmp w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 tmp w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    set g [instance list celldef tmp]
    select cell tmp
    delete
    load $g
    select top cell
    box values -100000 -100000 100000 100000
    select area polycont
    set bb [select bbox]
    set gate_dy($key) [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 / 200}]
    select clear
    select area ${t}mos
    set bb [select bbox]
    set diff_lo($key) [expr {[lindex $bb 1] / 200.0}]
    set diff_hi($key) [expr {[lindex $bb 3] / 200.0}]
    select clear
    load pfd
    set defs($key) $g
    return $g
}

# name, type, W, L, drain, gate, source
set devices {
    XMS33  n 0.85 0.15 refd  REF   VSS
    XMS34  p 1.3  0.15 refd  REF   VDDD
    XMG1   p 1    0.15 XB    INIT  ng1
    XMG2   p 1    0.15 ng1   HOLD  VDDD
    XMG3   n 1    0.15 XB    INIT  VSS
    XMG4   n 1    0.15 XB    HOLD  VSS
    XMO11  n 4    0.15 UPB   ou4   VSS
    XMO12  p 4    0.15 UPB   ou4   VDDD
    XMO9   n 1.5  0.15 ou4   VDDD  ou3
    XMO10  p 1.5  0.15 ou4   VSS   ou3
    XMO5   n 2    0.15 UP    ou2   VSS
    XMO6   p 4    0.15 UP    ou2   VDDD
    XMO3   n 1    0.15 ou2   ou1   VSS
    XMO4   p 2    0.15 ou2   ou1   VDDD
    XMO7   n 1    0.15 ou3   UPI   VSS
    XMO8   p 2.5  0.15 ou3   UPI   VDDD
    XMO1   n 0.7  0.15 ou1   UPI   VSS
    XMO2   p 1.4  0.15 ou1   UPI   VDDD
    XMU1   n 0.5  0.15 REFB  REF   VSS
    XMU2   p 1    0.15 REFB  REF   VDDD
    XMU3   n 0.7  0.15 SAU   REFB  nu3
    XMU4   n 0.7  0.15 nu3   RSTB  VSS
    XMU5   p 0.7  0.15 SAU   REFB  VDDD
    XMU6   p 0.7  0.15 SAU   RSTB  VDDD
    XMU7   n 0.7  0.15 AU    SAU   nu7
    XMU8   n 0.7  0.15 nu7   ABU   VSS
    XMU9   p 0.7  0.15 AU    SAU   VDDD
    XMU10  p 0.7  0.15 AU    ABU   VDDD
    XMU11  n 0.7  0.15 ABU   RSTB  nu11
    XMU12  n 0.7  0.15 nu11  AU    VSS
    XMU13  p 0.7  0.15 ABU   RSTB  VDDD
    XMU14  p 0.7  0.15 ABU   AU    VDDD
    XMU15  n 1.2  0.15 SQU   REF   nu15
    XMU16  n 1.2  0.15 nu15  AU    nu16
    XMU17  n 1.2  0.15 nu16  RSTB  VSS
    XMU18  p 0.7  0.15 SQU   REF   VDDD
    XMU19  p 0.7  0.15 SQU   AU    VDDD
    XMU20  p 8    0.15 SQU   RSTB  VDDD
    XMU21  n 4.5  0.15 QU    SQU   nu21
    XMU22  n 4.5  0.15 nu21  QBU   VSS
    XMU23  p 6    0.15 QU    SQU   VDDD
    XMU24  p 0.7  0.15 QU    QBU   VDDD
    XMU25  n 0.7  0.15 QBU   RSTB  nu25
    XMU26  n 0.7  0.15 nu25  QU    VSS
    XMU27  p 8    0.15 QBU   RSTB  VDDD
    XMU28  p 0.7  0.15 QBU   QU    VDDD
    XMS31  n 0.42 0.15 squ1  QU    VSS
    XMS32  p 0.42 0.15 squ1  QU    VDDD
    XMG8   n 3    0.15 UPI   FUP   ng7
    XMG10  p 5.35 0.15 ng10  FUP   VDDD
    XMG9   n 3    0.15 ng7   XB    VSS
    XMG12  p 2    0.15 UPI   XB    VDDD
    XMG7   n 3    0.15 UPI   QU    ng7
    XMG11  p 5.35 0.15 UPI   QU    ng10
    XMR3   n 0.5  0.15 RSTB  INIT  VSS
    XMR5   p 2    0.15 nr5   INIT  VDDD
    XMR1   n 6    0.15 RSTB  QU    nr1
    XMR2   n 6    0.15 nr1   QD    VSS
    XMR7   p 2    0.15 RSTB  QU    nr6
    XMR8   p 2    0.15 RSTB  QD    nr6
    XMR10  n 6    0.15 nr9   QU    VSS
    XMR9   n 6    0.15 RSTB  QD    nr9
    XMR6   p 2    0.15 nr6   HOLD  nr5
    XMR4   n 0.5  0.15 RSTB  HOLD  VSS
    XMG17  p 5.35 0.15 DNI   QD    ng16
    XMG13  n 3    0.15 DNI   QD    ng13
    XMG18  p 2    0.15 DNI   DKB   VDDD
    XMG15  n 3    0.15 ng13  DKB   VSS
    XMG16  p 5.35 0.15 ng16  VSS   VDDD
    XMG14  n 3    0.15 DNI   VSS   ng13
    XMS2   p 0.42 0.15 sq1   QD    VDDD
    XMS1   n 0.42 0.15 sq1   QD    VSS
    XMD28  p 0.7  0.15 QBD   QD    VDDD
    XMD27  p 8    0.15 QBD   RSTB  VDDD
    XMD26  n 0.7  0.15 nd25  QD    VSS
    XMD25  n 0.7  0.15 QBD   RSTB  nd25
    XMD24  p 0.7  0.15 QD    QBD   VDDD
    XMD23  p 6    0.15 QD    SQD   VDDD
    XMD22  n 4.5  0.15 nd21  QBD   VSS
    XMD21  n 4.5  0.15 QD    SQD   nd21
    XMD20  p 8    0.15 SQD   RSTB  VDDD
    XMD19  p 0.7  0.15 SQD   AD    VDDD
    XMD18  p 0.7  0.15 SQD   FB    VDDD
    XMD17  n 1.2  0.15 nd16  RSTB  VSS
    XMD16  n 1.2  0.15 nd15  AD    nd16
    XMD15  n 1.2  0.15 SQD   FB    nd15
    XMD14  p 0.7  0.15 ABD   AD    VDDD
    XMD13  p 0.7  0.15 ABD   RSTB  VDDD
    XMD12  n 0.7  0.15 nd11  AD    VSS
    XMD11  n 0.7  0.15 ABD   RSTB  nd11
    XMD10  p 0.7  0.15 AD    ABD   VDDD
    XMD9   p 0.7  0.15 AD    SAD   VDDD
    XMD8   n 0.7  0.15 nd7   ABD   VSS
    XMD7   n 0.7  0.15 AD    SAD   nd7
    XMD6   p 0.7  0.15 SAD   RSTB  VDDD
    XMD5   p 0.7  0.15 SAD   FBB   VDDD
    XMD4   n 0.7  0.15 nd3   RSTB  VSS
    XMD3   n 0.7  0.15 SAD   FBB   nd3
    XMD2   p 1    0.15 FBB   FB    VDDD
    XMD1   n 0.5  0.15 FBB   FB    VSS
    XMO14  p 1.4  0.15 od1   DNI   VDDD
    XMO13  n 0.7  0.15 od1   DNI   VSS
    XMO20  p 2.5  0.15 od3   DNI   VDDD
    XMO19  n 1    0.15 od3   DNI   VSS
    XMO16  p 2    0.15 od2   od1   VDDD
    XMO15  n 1    0.15 od2   od1   VSS
    XMO18  p 4    0.15 DN    od2   VDDD
    XMO17  n 2    0.15 DN    od2   VSS
    XMO22  p 1.5  0.15 od4   VSS   od3
    XMO21  n 1.5  0.15 od4   VDDD  od3
    XMO24  p 4    0.15 DNB   od4   VDDD
    XMO23  n 4    0.15 DNB   od4   VSS
    XMG5   n 1    0.15 DKB   FUP   VSS
    XMG6   p 1    0.15 DKB   SLIP  ng6
    XMG19  p 1    0.15 ng6   FUP   VDDD
    XMG20  n 1    0.15 DKB   SLIP  VSS
    XMS3   n 0.42 1    SD    sq1   VSS
    XMS4   p 0.42 1    SD    sq1   VDDD
    XMS5   n 0.42 0.15 CKB   FB    VSS
    XMS6   p 0.42 0.15 CKB   FB    VDDD
    XMS7   n 1    0.15 CK    CKB   VSS
    XMS8   p 1    0.15 CK    CKB   VDDD
    XMS9   n 0.42 0.15 SM    CKB   SD
    XMS10  p 0.42 0.15 SM    CK    SD
    XMS11  n 1    0.15 SMB   SM    VSS
    XMS12  p 1    0.15 SMB   SM    VDDD
    XMS13  n 0.42 0.15 smf   SMB   VSS
    XMS14  p 0.42 0.15 smf   SMB   VDDD
    XMS15  n 0.42 0.15 SM    CK    smf
    XMS16  p 0.42 0.15 SM    CKB   smf
    XMS17  n 1    0.15 SS    CK    SMB
    XMS18  p 1    0.15 SS    CKB   SMB
    XMS19  n 0.42 0.15 SLIP  SS    VSS
    XMS20  n 0.42 0.15 SLIP  sq1   VSS
    XMS21  n 0.42 0.15 SLIP  LOCKB VSS
    XMS22  p 2    0.15 ns22  LOCKB VDDD
    XMS23  p 2    0.15 ns23  sq1   ns22
    XMS24  p 2    0.15 SLIP  SS    ns23
    XMS25  n 0.42 0.15 ssf   SLIP  VSS
    XMS26  p 0.42 0.15 ssf   SLIP  VDDD
    XMS27  n 0.42 0.15 SS    CKB   ssf
    XMS28  p 0.42 0.15 SS    CK    ssf
    XMS29  n 0.42 0.15 LOCKB LOCK  VSS
    XMS30  p 0.42 0.15 LOCKB LOCK  VDDD
}

# tracks and their nets
set tracks {
    0 {refd XB nr5 ng16 sq1 ssf LOCK}
    1 {REF nu21 nu25 squ1 FUP SD SMB LOCKB}
    2 {ou4 ou2 UPI QBD nd16 ABD nd3 od3 DNB SLIP}
    3 {ou3 nu3 AU QU SQD nd11 SAD od2 smf ns22}
    4 {RSTB}
    5 {SAU SQU ng10 QD nd15 nd7 ns23}
    6 {ABU nu16 QBU DNI}
    7 {ng1 UPB UP ou1 REFB nu7 nu11 nu15 ng7 nr1 nr9 ng13 nd25 nd21 FB CK}
    8 {INIT nr6 DKB CKB}
    9 {HOLD AD FBB od1 DN od4 ng6 SM SS}
}
foreach {k nets} $tracks { foreach n $nets { set trk($n) [expr {$trk0 + $k * $pitch_t}] } }

# terminal drop to rail or track
proc drop {net x y} {
    global trk vss_y vdd_y span
    sq via1 $x $y 0.13
    if {$net eq "VSS"} {
        set yd $vss_y
    } elseif {$net eq "VDDD"} {
        set yd $vdd_y
    } else {
        set yd $trk($net)
        lappend span($net) $x
    }
    set hw [expr {abs($y - $yd) < 0.7 ? 0.14 : 0.07}]
    rect metal2 [expr {$x - $hw}] [expr {min($y, $yd)}] [expr {$x + $hw}] [expr {max($y, $yd)}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$net eq "VSS" || $net eq "VDDD"} {
        sq via1 $x $yd 0.13
        rect metal2 [expr {$x - 0.13}] [expr {$yd - 0.16}] [expr {$x + 0.13}] [expr {$yd + 0.16}]
    } else {
        sq via2 $x $yd 0.14
        rect metal2 [expr {$x - 0.14}] [expr {$yd - 0.185}] [expr {$x + 0.14}] [expr {$yd + 0.185}]
    }
}

# columns
set x $x0
set lprev {}
foreach {name t w l d g s} $devices {
    if {$lprev ne ""} { set x [expr {$x + 1.4 + ($lprev - 0.15) / 2.0 + ($l - 0.15) / 2.0}] }
    set lprev $l
    set cell [devcell $t $w $l]
    set key $t/$w/$l
    set yo [expr {$t eq "n" ? $ntop - $diff_hi($key) : $pbot - $diff_lo($key)}]
    # pads at inner diffusion edge
    set yc [expr {$t eq "n" ? $ntop - 0.15 : $pbot + 0.15}]
    box [u $x] [u $yo] [u $x] [u $yo]
    getcell $cell child 0 0
    identify $name
    set xs [expr {$x - $l / 2.0 - 0.175}]
    set xd [expr {$x + $l / 2.0 + 0.175}]
    set xg [expr {$x + $l / 2.0 + 0.625}]
    set yg [expr {$yo + $gate_dy($key)}]
    rect metal1 [expr {$xs - 0.16}] [expr {$yc - 0.13}] [expr {$xs + 0.16}] [expr {$yc + 0.13}]
    rect metal1 [expr {$xd - 0.16}] [expr {$yc - 0.13}] [expr {$xd + 0.16}] [expr {$yc + 0.13}]
    rect metal1 [expr {$x - 0.145}] [expr {$yg - 0.115}] [expr {$xg + 0.165}] [expr {$yg + 0.115}]
    rect metal1 [expr {$xg - 0.165}] [expr {$yg - 0.13}] [expr {$xg + 0.165}] [expr {$yg + 0.13}]
    drop $s $xs $yc
    drop $d $xd $yc
    drop $g $xg $yg
}
set xend [expr {$x + 1.4}]

# tracks
foreach n [array names span] {
    set xs [lsort -real $span($n)]
    set trk_x1($n) [expr {[lindex $xs 0] - 0.3}]
    rect metal3 $trk_x1($n) [expr {$trk($n) - 0.17}] [expr {[lindex $xs end] + 0.3}] [expr {$trk($n) + 0.17}]
}

# rails, taps and well
rect metal1 0 [expr {$vss_y - 0.4}] $xend [expr {$vss_y + 0.4}]
rect psd 0.2 [expr {$vss_y - 0.27}] [expr {$xend - 0.2}] [expr {$vss_y + 0.27}]
rect psc 0.35 [expr {$vss_y - 0.15}] [expr {$xend - 0.35}] [expr {$vss_y + 0.15}]
rect locali 0.27 [expr {$vss_y - 0.23}] [expr {$xend - 0.27}] [expr {$vss_y + 0.23}]
rect mcon 0.35 [expr {$vss_y - 0.085}] [expr {$xend - 0.35}] [expr {$vss_y + 0.085}]
rect nwell -0.2 [expr {$pbot - 0.9}] [expr {$xend + 0.2}] [expr {$vdd_y + 0.7}]
rect metal1 0 [expr {$vdd_y - 0.4}] $xend [expr {$vdd_y + 0.4}]
rect nsd 0.2 [expr {$vdd_y - 0.27}] [expr {$xend - 0.2}] [expr {$vdd_y + 0.27}]
rect nsc 0.35 [expr {$vdd_y - 0.15}] [expr {$xend - 0.35}] [expr {$vdd_y + 0.15}]
rect locali 0.27 [expr {$vdd_y - 0.23}] [expr {$xend - 0.27}] [expr {$vdd_y + 0.23}]
rect mcon 0.35 [expr {$vdd_y - 0.085}] [expr {$xend - 0.35}] [expr {$vdd_y + 0.085}]

# ports
proc pin {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}
foreach n {REF FB INIT HOLD FUP LOCK UP UPB DN DNB} { pin $n metal3 [expr {$trk_x1($n) + 0.2}] $trk($n) }
pin VDDD metal1 0.3 $vdd_y
pin VSS metal1 0.3 $vss_y

select top cell
file mkdir build/layout
gds write build/layout/pfd.gds
save build/layout/pfd.mag
quit -noprompt
