# tunref_core: the drawn bandgap core of TUNREF (spice/tunref_core.spice: VREF SA TTOP TBOT VSS).
# Run by layout/Makefile: magic -dnull -noconsole -rcfile sky130A.magicrc layout/tunref_core.tcl
# Devices come from the kit's generators only (sky130::res_high_po_1p41 via gencell_makecell, and the kit's
# fixed pnp_05v5_W3p40L3p40 cell); wiring is explicit boxes below. Units: um; the origin is the centre of the
# ratio array's bottom-left dummy.
#
# Floor plan, bottom to top:
#  - R4: 35 long segments (l=66.83) in one row of 37 columns, dummies at both ends, centred on the axis.
#  - Ratio array: 12 rows x 37 columns of the unit segment (l=4.545 asked, 4.55 drawn by the generator), a
#    ring of dummies (rows 0 and 11, columns 0 and 36). Active rows 1..10 hold, bottom to top,
#    A B B A C C A B B A (A = R2a, B = R2b, each row 35 units, so both sit at the array's centroid in y and
#    each spans the whole width in x); the two C rows in the middle hold R1 (15, row 5, centred), R3 (7,
#    row 6, centred) and R5 (30, split 7+8+8+7 symmetrically about the axis), with edge dummies.
#  - pnp array: 10 x 7 pnp_05v5, an 8 x 5 core (Q1 four units point-symmetric about its centre, Q2 36 units)
#    in a ring of 26 dummies.
# Matching, and why it is enough:
#  - R2a and R2b set the leg current ratio, so they are interleaved row by row about the array's centre (ABBA,
#    twice): any linear gradient moves both alike. Every unit has a neighbour on all four sides (the dummy ring),
#    so all etch alike.
#  - R1 and R3 lie on the array's axis in x, half a row (4.6 um) below and above its centre in y: a gradient
#    along y moves R2/R1, the PTAT gain, which the trim restores at 27 C, and R3 only through R3/R4 (1.7% of
#    VREF). R4 sits below the array for the same reason: its ratio to R3 weighs 1.7%, and its 35 segments lie
#    symmetric about the axis. R5 carries no DC current; it only has to track R1/R2 in process and temperature.
#  - The pnp array is the part that matters after trim (review R17): see the pnp section below.
# Each unit is its own device (each draws its own mismatch in simulation). Series units are joined by metal1
# straps at alternate ends (serpentine); jumps between rows use metal2 (side trunks and in-band tracks);
# ports and long nets use metal3 columns. Dummies are shorted to VSS (metal1 over the whole dummy).

set here [file dirname [file normalize [info script]]]
set outdir [file normalize $here/../build/layout]
file mkdir $outdir
cd $outdir

snap internal
# unit resistor (the ratio unit) and R4's long segment, from the kit's generator
set RU [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.545 nx 1 guard 0]
set RL [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 66.83 nx 1 guard 0]
set PNP sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

cellname create tunref_core
load tunref_core

# ---- geometry (um) ----
set PX 1.89          ;# column pitch: 1.41 um wide + the generator's 0.48 um res_spacing
set PY 9.23          ;# row pitch: 8.71 um unit + the generator's 0.52 um end-to-end space
set UH 4.355         ;# half height of the unit (bbox)
set PAD0 2.22        ;# metal1 head pad spans 2.22 .. 4.325 from the unit's centre
set PAD1 4.325
set PW 0.655         ;# half width of the head pad
set NC 37            ;# columns 0..36
set NR 12            ;# ratio rows 0..11
set LH 35.495        ;# half height of R4's segment
set LPAD0 33.36
set LPAD1 35.465
set GAP 2.5          ;# between the ratio array and R4 (VBG's metal2 runs in it)
set YR4 [expr {-$UH - $GAP - $LH}]
set YG [expr {-$UH - $GAP / 2.0}]

proc X {c} { return [expr {$c * $::PX}] }
proc Y {r} { return [expr {$r * $::PY}] }
# the drawing primitives (f, rect, wire, via1, mcon), shared by the three layout scripts
source [file join $here draw.tcl]
proc via2 {x y} {
    rect metal2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via2 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
# via1 on a pad at (x,y), via2 offset by dy in y, metal2 joining them: a pad brought up to metal3
proc stack {x y dy} {
    via1 $x $y
    via2 $x [expr {$y + $dy}]
    wire metal2 0.25 $x $y $x [expr {$y + $dy}]
}
proc m2 {args} { wire metal2 0.15 {*}$args }
proc m3 {args} { wire metal3 0.2 {*}$args }

# place one cell with its bbox centred at (x,y)
proc place {cell x y hw hh} {
    box values [f [expr {$x - $hw}]] [f [expr {$y - $hh}]] [f [expr {$x - $hw}]] [f [expr {$y - $hh}]]
    getcell $cell
}

# ---- the ratio array ----
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        place $RU [X $c] [Y $r] 0.705 $UH
    }
}
# R4 row
for {set c 0} {$c < $NC} {incr c} {
    place $RL [X $c] $YR4 0.705 $LH
}

# pad centres and in-band tracks
proc padt {r} { return [expr {[Y $r] + 3.27}] }
proc padb {r} { return [expr {[Y $r] - 3.27}] }
# tracks in the band above row r: A, B on row r's top pads; C, D on row r+1's bottom pads
proc trA {r} { return [expr {[Y $r] + 2.75}] }
proc trB {r} { return [expr {[Y $r] + 3.8}] }
proc trC {r} { return [expr {[Y [expr {$r+1}]] - 3.8}] }
proc trD {r} { return [expr {[Y [expr {$r+1}]] - 2.75}] }

# metal1 strap joining the pads of columns c and c+1 at end e (t or b) of row r
proc strap {r c e} {
    if {$e eq "t"} {
        set y0 [expr {[Y $r] + $::PAD0}]; set y1 [expr {[Y $r] + $::PAD1}]
    } else {
        set y0 [expr {[Y $r] - $::PAD1}]; set y1 [expr {[Y $r] - $::PAD0}]
    }
    set a [expr {min($c, $c+1)}]
    rect metal1 [expr {[X $c] - $::PW}] $y0 [expr {[X [expr {$c+1}]] + $::PW}] $y1
}
proc flip {e} { if {$e eq "t"} { return b } else { return t } }
# a group of units in row r from column c0 to c1 (either direction), the first entered at end s0;
# returns the end at which the last one leaves
proc group {r c0 c1 s0} {
    set step [expr {$c1 >= $c0 ? 1 : -1}]
    set in $s0
    for {set c $c0} {$c != $c1} {incr c $step} {
        set out [flip $in]
        strap $r [expr {min($c, $c+$step)}] $out
        set in $out
    }
    return [flip $in]
}
# metal1 bridge from row r's top pad to row r+1's bottom pad in column c (adjacent across the 0.58 um gap)
proc bridge {r c} {
    rect metal1 [expr {[X $c] - $::PW}] [expr {[Y $r] + 3.5}] [expr {[X $c] + $::PW}] [expr {[Y [expr {$r+1}]] - 3.5}]
}

# ---- dummies: metal1 over the whole dummy shorts its ends; all joined to VSS ----
set XL [expr {[X 0] - $PW}]
set XR [expr {[X 36] + $PW}]
rect metal1 $XL [expr {[Y 0] - $PAD1}] $XR [expr {[Y 0] + $PAD1}]
rect metal1 $XL [expr {[Y 11] - $PAD1}] $XR [expr {[Y 11] + $PAD1}]
rect metal1 $XL [expr {[Y 0] - $PAD1}] [expr {[X 0] + $PW}] [expr {[Y 11] + $PAD1}]
rect metal1 [expr {[X 36] - $PW}] [expr {[Y 0] - $PAD1}] $XR [expr {[Y 11] + $PAD1}]
proc dummies {r c0 c1} {
    rect metal1 [expr {[X $c0] - $::PW}] [expr {[Y $r] - $::PAD1}] [expr {[X $c1] + $::PW}] [expr {[Y $r] + $::PAD1}]
}
dummies 5 0 3
dummies 5 33 36
dummies 6 0 6
dummies 6 30 36
# fill the gap between the two rows' dummies at each side (a notch between two large metal1 plates, met1.3a)
rect metal1 [expr {[X 0] - $PW}] [expr {[Y 5]}] [expr {[X 3] + $PW}] [expr {[Y 6]}]
rect metal1 [expr {[X 33] - $PW}] [expr {[Y 5]}] [expr {[X 36] + $PW}] [expr {[Y 6]}]
# R4's dummies, and their links to the ratio array's dummy columns across the gap
foreach c {0 36} {
    rect metal1 [expr {[X $c] - $PW}] [expr {$YR4 - $LPAD1}] [expr {[X $c] + $PW}] [expr {[Y 0] - $PAD0}]
}

# ---- R2a: VBG -> rows 1, 4, 7, 10 -> SAI ----
group 1 1 35 b
group 4 35 1 b
group 7 1 35 b
group 10 35 1 b
# ---- R2b: VBG -> rows 2, 3, 8, 9 -> TTOP ----
group 2 1 35 b
bridge 2 35
group 3 35 1 b
group 8 1 35 b
bridge 8 35
group 9 35 1 b
# ---- R1: TBOT -> row 5, columns 11..25 -> E2 ----
group 5 11 25 b
# ---- R3: VREF -> row 6, columns 15..21 -> VBG ----
group 6 15 21 b
# ---- R5: SAI -> G1 (row 5, 4..10) -> G2 (row 6, 7..14) -> G3 (row 6, 22..29) -> G4 (row 5, 32..26) -> SA ----
group 5 4 10 b
group 6 7 14 b
group 6 22 29 b
group 5 32 26 t
# ---- R4: VBG -> columns 1..35 -> VSS ----
proc strapL {c e} {
    if {$e eq "t"} {
        set y0 [expr {$::YR4 + $::LPAD0}]; set y1 [expr {$::YR4 + $::LPAD1}]
    } else {
        set y0 [expr {$::YR4 - $::LPAD1}]; set y1 [expr {$::YR4 - $::LPAD0}]
    }
    rect metal1 [expr {[X $c] - $::PW}] $y0 [expr {[X [expr {$c+1}]] + $::PW}] $y1
}
set in t
for {set c 1} {$c < 35} {incr c} {
    set out [flip $in]
    strapL $c $out
    set in $out
}
# the last segment leaves at the bottom of column 35: strap it to the dummy in column 36 (VSS)
strapL 35 [flip $in]

# ---- metal2 jumps between rows ----
set xR1 [expr {[X 36] + 2.0}]
set xL1 [expr {[X 0] - 2.0}]
set xL2 [expr {[X 0] - 3.0}]
set xL3 [expr {[X 0] - 4.2}]
# a jump: via1 on pad (c, ya) -> out to trunk x -> via1 on pad (c, yb)
proc jump {c ya yb xt} {
    via1 [X $c] $ya
    via1 [X $c] $yb
    m2 [X $c] $ya $xt $ya
    m2 $xt $ya $xt $yb
    m2 $xt $yb [X $c] $yb
}
# R2a: row 1 top (col 35) -> row 4 bottom; row 4 top (col 1) -> row 7 bottom; row 7 top (35) -> row 10 bottom
jump 35 [trA 1] [trD 3] $xR1
jump 1 [trA 4] [trD 6] $xL1
jump 35 [trA 7] [trD 9] $xR1
# R2b: row 3 top (col 1) -> row 8 bottom
jump 1 [trA 3] [trD 7] $xL2
# R5: G1 out (row 5 col 10 top) -> G2 in (row 6 col 7 bottom)
via1 [X 10] [trA 5]
via1 [X 7] [trD 5]
m2 [X 10] [trA 5] [X 7] [trA 5]
m2 [X 7] [trA 5] [X 7] [trD 5]
# G2 out (row 6 col 14 bottom) -> G3 in (row 6 col 22 bottom)
via1 [X 14] [trD 5]
via1 [X 22] [trD 5]
m2 [X 14] [trD 5] [X 22] [trD 5]
# G3 out (row 6 col 29 bottom) -> G4 in (row 5 col 32 top)
via1 [X 29] [trD 5]
via1 [X 32] [trA 5]
m2 [X 29] [trD 5] [X 32] [trD 5]
m2 [X 32] [trD 5] [X 32] [trA 5]

# ---- nets to metal3 ----
set ybot [expr {$YR4 - $LH - 1.5}]
# VBG: R3's end (row 6 col 21 top) down on metal3 to the gap, metal2 along the gap to the left trunk,
# up to R2a's start (row 1 col 1 bottom) and R2b's start (row 2 col 1 bottom); down to R4's start (col 1 top)
stack [X 21] [trA 6] 0.6
m3 [X 21] [expr {[trA 6] + 0.6}] [X 21] $YG
via2 [X 21] $YG
m2 [X 21] $YG $xL2 $YG
m2 $xL2 $YG $xL2 [trD 1]
via1 [X 1] [trD 0]
via1 [X 1] [trD 1]
m2 $xL2 [trD 0] [X 1] [trD 0]
m2 $xL2 [trD 1] [X 1] [trD 1]
set yr4t [expr {$YR4 + 34.0}]
via1 [X 1] $yr4t
m2 [X 1] $YG [X 1] $yr4t
# TBOT: R1's start (row 5 col 11 bottom) down to the bottom edge
stack [X 11] [trD 4] -0.6
m3 [X 11] [expr {[trD 4] - 0.6}] [X 11] $ybot
# SA: R5's end (row 5 col 26 bottom) down to the bottom edge
stack [X 26] [trD 4] -0.6
m3 [X 26] [expr {[trD 4] - 0.6}] [X 26] $ybot
# VREF: R3's start (row 6 col 15 bottom, track C) down to the bottom edge
stack [X 15] [trC 5] -0.6
m3 [X 15] [expr {[trC 5] - 0.6}] [X 15] $ybot
# TTOP: R2b's end (row 9 col 1 top) out to the left, down on metal3 to the bottom edge
via1 [X 1] [trA 9]
m2 [X 1] [trA 9] $xL3 [trA 9]
via2 $xL3 [trA 9]
m3 $xL3 [trA 9] $xL3 $ybot

# ---- the pnp array ----
# 10 x 7 cells of the kit's pnp at its array step: an 8 x 5 core of 40 active units (Q1 four, Q2 36) in a ring of
# 26 dummies, so every active unit has the same neighbours on all sides (the diffusions and wells around it etch
# and implant alike). Q1's four units sit at core positions (2,1) (5,1) (2,3) (5,3), point-symmetric about the
# core's centre (3.5, 2): Q1 and Q2 share one centroid, so a linear gradient of Is or XTI across the array
# shifts both alike and leaves dVbe. Each Q1 unit is surrounded by Q2 units, never by another Q1.
set PP 6.44          ;# the kit's array step for this device
set PC 6.70          ;# cell size (neighbouring cells share 0.26 um of their outer substrate ring)
set NJ 10            ;# cells across (8 active)
set NK 7             ;# cells up (5 active)
set xp0 [expr {[X 18] - ($NJ - 1) / 2.0 * $PP - $PC / 2.0}]
set yp0 [expr {[Y 11] + $UH + 3.0}]
proc pc {j k} {
    return [list [expr {$::xp0 + $j * $::PP + $::PC / 2.0}] [expr {$::yp0 + $k * $::PP + $::PC / 2.0}]]
}
proc isq1 {j k} { return [expr {($j == 3 || $j == 6) && ($k == 2 || $k == 4)}] }
proc isdummy {j k} { return [expr {$j == 0 || $j == $::NJ - 1 || $k == 0 || $k == $::NK - 1}] }
set EY 2.4           ;# E2's metal2 row wires run 2.4 um above the emitters, clear of Q1's via stacks
for {set k 0} {$k < $NK} {incr k} {
    for {set j 0} {$j < $NJ} {incr j} {
        lassign [pc $j $k] cx cy
        place $PNP $cx $cy [expr {$PC / 2.0}] [expr {$PC / 2.0}]
        # base to collector (both VSS): locali bridge across the gap between the two rings, below the emitter
        rect locali [expr {$cx - 0.35}] [expr {$cy - 2.89}] [expr {$cx + 0.35}] [expr {$cy - 2.31}]
        if {[isdummy $j $k]} {
            # dummy: emitter to base too, so the whole device is shorted to VSS
            rect locali [expr {$cx - 0.35}] [expr {$cy - 2.15}] [expr {$cx + 0.35}] [expr {$cy - 1.65}]
        } elseif {[isq1 $j $k]} {
            # Q1 unit: emitter up to metal3 (via1, then via2 0.7 um above it)
            stack $cx $cy 0.7
        } else {
            # Q2 unit: emitter via1, metal2 stub up to its row's E2 wire
            via1 $cx $cy
            wire metal2 0.15 $cx $cy $cx [expr {$cy + $EY}]
        }
    }
}
# E2: one metal2 wire along each active row, joined by metal2 trunks at both sides of the core (on the
# boundary between the dummy column and the first active column)
lassign [pc 1 1] xa ya
lassign [pc [expr {$NJ - 2}] [expr {$NK - 2}]] xb yb
set xtl [expr {$xa - $PP / 2.0}]
set xtr [expr {$xb + $PP / 2.0}]
for {set k 1} {$k < $NK - 1} {incr k} {
    lassign [pc 1 $k] cx cy
    wire metal2 0.25 $xtl [expr {$cy + $EY}] $xtr [expr {$cy + $EY}]
}
wire metal2 0.25 $xtl [expr {$ya + $EY}] $xtl [expr {$yb + $EY}]
wire metal2 0.25 $xtr [expr {$ya + $EY}] $xtr [expr {$yb + $EY}]
# E2 to R1's end (row 5 col 25 top): metal3 up to the lowest E2 row wire, via2 onto it
set ye2 [expr {$ya + $EY}]
stack [X 25] [trB 5] 0.5
m3 [X 25] [expr {[trB 5] + 0.5}] [X 25] $ye2
via2 [X 25] $ye2
# SAI: Q1's four emitters joined on metal3 (a rectangle through them), out along the lower Q1 row to column 4
# and down to R5's start (row 5 col 4 bottom); R2a's end (row 10 col 1 top) joins it on metal2
lassign [pc 3 2] xq1a yq1a
lassign [pc 6 4] xq1b yq1b
set yq1a [expr {$yq1a + 0.7}]
set yq1b [expr {$yq1b + 0.7}]
m3 $xq1a $yq1a $xq1b $yq1a
m3 $xq1a $yq1b $xq1b $yq1b
m3 $xq1a $yq1a $xq1a $yq1b
m3 $xq1b $yq1a $xq1b $yq1b
m3 $xq1a $yq1a [X 4] $yq1a
m3 [X 4] $yq1a [X 4] [expr {[trD 4] + 0.6}]
stack [X 4] [trD 4] 0.6
via1 [X 1] [trA 10]
m2 [X 1] [trA 10] [X 4] [trA 10]
via2 [X 4] [trA 10]
# VSS: the ratio array's top dummy row to the emitter of the dummy pnp (4,0), shorted to its base and collector
lassign [pc 4 0] xd yd
rect metal1 [expr {$xd - 0.5}] [expr {[Y 11] + $PAD0}] [expr {$xd + 0.5}] $yd

# ---- ports: labels on metal at the bottom edge ----
proc pin {name layer x y n} {
    box values [f [expr {$x - 0.2}]] [f [expr {$y - 0.2}]] [f [expr {$x + 0.2}]] [f [expr {$y + 0.2}]]
    label $name c $layer
    port make $n
}
set yl [expr {$ybot + 0.4}]
pin VREF metal3 [X 15] $yl 1
pin SA metal3 [X 26] $yl 2
pin TTOP metal3 $xL3 $yl 3
pin TBOT metal3 [X 11] $yl 4
pin VSS metal1 [X 36] [expr {$YR4 - 34.4}] 5

select top cell
puts "tunref_core bbox (internal units): [box values]"
save tunref_core
gds write tunref_core.gds
quit -noprompt
