# tunref_ota: the drawn OTA of TUNREF with its output and mirror choppers (spice/tunref_ota.spice:
# INP INN OUT PH1 PH1B PH2 PH2B IBN VDD VSS).
# Run by layout/Makefile: magic -dnull -noconsole -rcfile sky130A.magicrc layout/tunref_ota.tcl
# Devices come from the kit's generator (one finger each, each in its own tap ring: p-tap for nfets, n-tap for
# pfets); wiring is explicit boxes below, no router. Units: um.
#
# Floor plan: one row of devices, nfets on the left and pfets on the right (one n-well over the pfets), every
# tap ring's bottom side on y = 0, so that one locali strip along y = 0 ties the rings to VSS (nfets) and to
# VDD (pfets). Each device's gate contact is at its bottom: a metal1 strap runs down to a metal2 track of the
# gate channel below the row; its two source/drain contacts run up on metal1 to the tracks of the channel above
# the row. A net that has tracks in both channels is joined by a metal1 riser at the row's left end.
# Matched groups, each mirror-symmetric about its own centre:
#   input pair       MCA1 | M1a M2a M2b M1b | MCA2   (M1, M2 split in halves: common centroid)
#   nfet cascodes    MNC1a MNC2a MNC2b MNC1b         (common centroid)
#   mirror chopper   SM1 SM3 | SM4 SM2               (the mirror maps W1/Z1 onto W2/Z2)
#   mirror           MN1 | MN2
#   top sources      MP1a MP2a MP2b MP1b             (common centroid)
#   output chopper   SO1 SO3 | SO4 SO2               (the mirror maps X1/S1 onto X2/S2)
#   pfet cascodes    MPC1a MPC2a MPC2b MPC1b         (common centroid)
# Split devices are parallel halves of the schematic's device (LVS merges them); MPB1C, the cascodes' copy, is
# halved too, so that no device is taller than the cascodes' 32 um halves.
set here [file dirname [file normalize [info script]]]
set outdir [file normalize $here/../build/layout]
file mkdir $outdir
cd $outdir

snap internal
# the drawing primitives (f, rect, wire, via1, mcon), shared by the three layout scripts
source [file join $here draw.tcl]
proc place {cell x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $cell child 0 0 parent [f $x] [f $y]
}

# ---- device cells: generated once per size, then read back from their .mag for their contacts ----
# (the .mag is in internal units of 0.005 um)
array set made {}
proc devcell {type w l} {
    global made geo
    set key "$type/$w/$l"
    if {[info exists made($key)]} { return $made($key) }
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 1 topc 0 botc 1]
    load $c
    save $c
    set fh [open $c.mag]
    set layer ""
    set dy0 1e9; set dy1 -1e9
    set m1 {}
    set li {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set r [list [expr {$x0*0.005}] [expr {$y0*0.005}] [expr {$x1*0.005}] [expr {$y1*0.005}]]
            switch -- $layer {
                nmos - pmos - nmoslvt - pmoslvt - nmosl - pmosl {
                    set dy0 [expr {min($dy0, [lindex $r 1])}]; set dy1 [expr {max($dy1, [lindex $r 3])}]
                }
                metal1 { lappend m1 $r }
                locali { lappend li $r }
            }
        }
    }
    close $fh
    # source/drain pads: metal1 at or above the channel's bottom, left and right; gate pad: metal1 below it
    foreach k {L R G} { set bb($k) {1e9 1e9 -1e9 -1e9} }
    foreach r $m1 {
        lassign $r x0 y0 x1 y1
        if {$y1 <= $dy0 + 0.001} { set k G } elseif {$x0 + $x1 < 0} { set k L } else { set k R }
        lassign $bb($k) ba bb0 bc bd
        set bb($k) [list [expr {min($ba,$x0)}] [expr {min($bb0,$y0)}] [expr {max($bc,$x1)}] [expr {max($bd,$y1)}]]
    }
    set rx0 1e9; set ry0 1e9; set rx1 -1e9; set ry1 -1e9
    foreach r $li {
        lassign $r x0 y0 x1 y1
        set rx0 [expr {min($rx0,$x0)}]; set ry0 [expr {min($ry0,$y0)}]
        set rx1 [expr {max($rx1,$x1)}]; set ry1 [expr {max($ry1,$y1)}]
    }
    set geo($c) [list $bb(L) $bb(R) $bb(G) [list $rx0 $ry0 $rx1 $ry1]]
    set made($key) $c
    return $c
}

# ---- the devices, left to right: name type w l left-pad-net gate-net right-pad-net ----
# (source and drain are interchangeable for LVS; the bulk is VSS for nfets and VDD for pfets)
set nrow {
    mb0    nfet_01v8     8    2    IBN  IBN  VSS
    mta    nfet_01v8     8    2    TAIL IBN  VSS
    mtb    nfet_01v8     8    2    TAIL IBN  VSS
    mb1    nfet_01v8     8    2    VBP1 IBN  VSS
    mb2    nfet_01v8     8    2    VBP2 IBN  VSS
    mcd2   nfet_01v8     8    2    VCM  VCM  VSS
    mcd1   nfet_01v8     8    2    VCN  VCN  VCM
    mnb3   nfet_01v8     0.78 17.5 VBN2 VBN2 VSS
    mca1   nfet_01v8_lvt 10   2    X1   VCN  D1
    m1a    nfet_01v8_lvt 10   4    D1   INP  TAIL
    m2a    nfet_01v8_lvt 10   4    TAIL INN  D2
    m2b    nfet_01v8_lvt 10   4    D2   INN  TAIL
    m1b    nfet_01v8_lvt 10   4    TAIL INP  D1
    mca2   nfet_01v8_lvt 10   2    D2   VCN  X2
    mnc1a  nfet_01v8     16   8    Y1   VBN2 Z1
    mnc2a  nfet_01v8     16   8    Z2   VBN2 OUT
    mnc2b  nfet_01v8     16   8    OUT  VBN2 Z2
    mnc1b  nfet_01v8     16   8    Z1   VBN2 Y1
    sm1    nfet_01v8     0.42 0.15 W1   PH2B Z1
    sm3    nfet_01v8     0.42 0.15 W1   PH1B Z2
    sm4    nfet_01v8     0.42 0.15 Z1   PH1B W2
    sm2    nfet_01v8     0.42 0.15 Z2   PH2B W2
    mn1    nfet_01v8     1.45 17.5 VSS  Y1   W1
    mn2    nfet_01v8     1.45 17.5 W2   Y1   VSS
}
set prow {
    mpb1   pfet_01v8     4    8    VDD  VBP1 PB1
    mpb1ca pfet_01v8_lvt 32   8    PB1  VBP2 VBP1
    mpb1cb pfet_01v8_lvt 32   8    VBP1 VBP2 PB1
    mpb2   pfet_01v8_lvt 1.0  6    VDD  VBP2 VBP2
    mpb3   pfet_01v8     4    8    VDD  VBP1 VBN2
    mpb4   pfet_01v8     4    8    VDD  VBP1 VCN
    mp1a   pfet_01v8     4    8    VDD  VBP1 X1
    mp2a   pfet_01v8     4    8    VDD  VBP1 X2
    mp2b   pfet_01v8     4    8    X2   VBP1 VDD
    mp1b   pfet_01v8     4    8    X1   VBP1 VDD
    so1    pfet_01v8_lvt 0.42 0.35 X1   PH2  S1
    so3    pfet_01v8_lvt 0.42 0.35 X1   PH1  S2
    so4    pfet_01v8_lvt 0.42 0.35 S1   PH1  X2
    so2    pfet_01v8_lvt 0.42 0.35 S2   PH2  X2
    mpc1a  pfet_01v8_lvt 32   8    Y1   VBP2 S1
    mpc2a  pfet_01v8_lvt 32   8    S2   VBP2 OUT
    mpc2b  pfet_01v8_lvt 32   8    OUT  VBP2 S2
    mpc1b  pfet_01v8_lvt 32   8    S1   VBP2 Y1
}
set GAP 1.2        ;# between tap rings in a row
set GROUPGAP 4.0   ;# between the nfets and the n-well of the pfets

# generate every cell first (each load changes the edit cell), then draw the top cell
foreach {name type w l a g b} [concat $nrow $prow] { set cellof($name) [devcell $type $w $l] }
cellname create tunref_ota
load tunref_ota

# place: ring bottom on y = 0, rings GAP apart
set x 0.0
set placed {}
set ytop 0.0
set xn1 0.0
foreach rowname {nrow prow} {
    if {$rowname eq "prow"} {
        set xn1 $x
        set x [expr {$x + $GROUPGAP}]
        set xp0 $x
    }
    foreach {name type w l a g b} [set $rowname] {
        set c $cellof($name)
        lassign $geo($c) L R G ring
        lassign $ring rx0 ry0 rx1 ry1
        set cx [expr {$x - $rx0}]
        set cy [expr {-$ry0}]
        place $c $cx $cy
        lappend placed [list $name $c $cx $cy $a $g $b [string match p* $type]]
        set ytop [expr {max($ytop, $cy + $ry1)}]
        set x [expr {$cx + $rx1 + $GAP}]
    }
}
set xend [expr {$x - $GAP}]
set xp1 $xend

# ---- channels ----
# top: source/drain nets; bottom: gate nets and the two rails
set topnets {VSS VDD IBN TAIL VBP1 VBP2 PB1 VCM VCN VBN2 D1 D2 X1 X2 S1 S2 Y1 OUT Z1 Z2 W1 W2}
set botnets {VSS VDD IBN VBP1 VBP2 VCM VCN VBN2 Y1 INP INN PH1 PH1B PH2 PH2B}
set PITCH 1.0
# Every track runs the whole row (about 360 um), so two neighbouring tracks couple by about 18 fF: the input INN
# beside the phase PH1, and one of each chopped pair beside another net, put 160 uV of residual offset into the
# 10 mV of the ripple bench (extracted OTA; 1.9 uV with the schematic OTA). So the nets take every other track and
# a VSS shield runs between each two: a net's only neighbours are shields, alike for both nets of a pair.
set ychan [expr {$ytop + 2.0}]
set k 0
foreach n $topnets { set yt($n) [expr {$ychan + 2 * $k * $PITCH}]; incr k }
set shieldtop {}
for {set j 0} {$j < [llength $topnets] - 1} {incr j} { lappend shieldtop [expr {$ychan + (2 * $j + 1) * $PITCH}] }
set k 0
foreach n $botnets { set yb($n) [expr {-2.0 - 2 * $k * $PITCH}]; incr k }
set shieldbot {}
for {set j 0} {$j < [llength $botnets] - 1} {incr j} { lappend shieldbot [expr {-2.0 - (2 * $j + 1) * $PITCH}] }
# risers at the left end, one column per net present in both channels
set risers {}
foreach n $topnets { if {[lsearch $botnets $n] >= 0} { lappend risers $n } }
set xr0 -2.0
set k 0
foreach n $risers { set xr($n) [expr {$xr0 - $k * $PITCH}]; incr k }
set xleft [expr {$xr0 - [llength $risers] * $PITCH}]
set xright [expr {$xend + 1.0}]
foreach n $topnets { wire metal2 0.15 $xleft $yt($n) $xright $yt($n) }
foreach n $botnets { wire metal2 0.15 $xleft $yb($n) $xright $yb($n) }
foreach n $risers {
    wire metal1 0.15 $xr($n) $yb($n) $xr($n) $yt($n)
    via1 $xr($n) $yb($n)
    via1 $xr($n) $yt($n)
}
# the shields: metal2 between the tracks, tied to VSS by a metal1 column left of the risers
set xs [expr {$xleft - 1.0}]
foreach y [concat $shieldtop $shieldbot] { wire metal2 0.15 $xs $y $xright $y; via1 $xs $y }
wire metal2 0.15 $xs $yt(VSS) $xleft $yt(VSS)
wire metal2 0.15 $xs $yb(VSS) $xleft $yb(VSS)
via1 $xs $yt(VSS)
via1 $xs $yb(VSS)
wire metal1 0.15 $xs [lindex $shieldbot end] $xs [lindex $shieldtop end]

# ---- straps ----
set yjog [expr {$ytop + 0.8}]
foreach d $placed {
    lassign $d name c cx cy a g b isp
    lassign $geo($c) L R G ring
    # source/drain: up from the pad, jog out so that the two vias of a short device keep apart, up to the track
    foreach pad [list $L $R] net [list $a $b] s {-1 1} {
        lassign $pad x0 y0 x1 y1
        set px0 [expr {$cx + $x0}]; set px1 [expr {$cx + $x1}]
        set pc [expr {($px0 + $px1) / 2.0}]
        set vx [expr {$s < 0 ? min($pc, $cx - 0.6) : max($pc, $cx + 0.6)}]
        rect metal1 $px0 [expr {$cy + $y1 - 0.1}] $px1 $yjog
        wire metal1 0.15 $pc $yjog $vx $yjog
        wire metal1 0.15 $vx $yjog $vx $yt($net)
        via1 $vx $yt($net)
    }
    # gate: down from its pad to the gate channel
    lassign $G x0 y0 x1 y1
    set gx [expr {$cx + ($x0 + $x1) / 2.0}]
    set hw [expr {max(0.15, ($x1 - $x0) / 2.0)}]
    rect metal1 [expr {$gx - $hw}] [expr {$cy + $y0}] [expr {$gx + $hw}] [expr {$cy + $y1}]
    wire metal1 0.15 $gx [expr {$cy + $y1 - 0.15}] $gx $yb($g)
    via1 $gx $yb($g)
}

# ---- rails: locali along the rings' bottom sides (y 0..0.17), joined to the bottom channel's rails ----
rect locali -0.8 0.0 $xn1 0.17
mcon -0.55 0.085
wire metal1 0.15 -0.55 0.085 -0.55 $yb(VSS)
via1 -0.55 $yb(VSS)
set xv [expr {$xp0 - 0.8}]
rect locali $xv 0.0 $xp1 0.17
mcon [expr {$xv + 0.25}] 0.085
wire metal1 0.15 [expr {$xv + 0.25}] 0.085 [expr {$xv + 0.25}] $yb(VDD)
via1 [expr {$xv + 0.25}] $yb(VDD)
# one n-well over all pfets (their generated wells would lie too close apart)
rect nwell [expr {$xp0 - 0.4}] -0.4 [expr {$xp1 + 0.4}] [expr {$ytop + 0.4}]

# ---- ports: labels on metal, numbered in the schematic's order ----
proc pin {name layer x y n} {
    box values [f [expr {$x - 0.1}]] [f [expr {$y - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
set xl [expr {$xleft + 0.2}]
pin INP metal2 $xl $yb(INP) 1
pin INN metal2 $xl $yb(INN) 2
pin OUT metal2 $xl $yt(OUT) 3
pin PH1 metal2 $xl $yb(PH1) 4
pin PH1B metal2 $xl $yb(PH1B) 5
pin PH2 metal2 $xl $yb(PH2) 6
pin PH2B metal2 $xl $yb(PH2B) 7
pin IBN metal2 $xl $yb(IBN) 8
pin VDD metal2 $xl $yb(VDD) 9
pin VSS metal2 $xl $yb(VSS) 10

select top cell
puts "tunref_ota bbox (internal units): [box values]"
save tunref_ota
gds write tunref_ota.gds
quit -noprompt
