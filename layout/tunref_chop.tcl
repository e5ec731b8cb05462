# tunref_chop: the drawn input chopper of TUNREF (spice/tunref_chop.spice: IP IN OP ON PH1 PH1B PH2 PH2B VDD VSS).
# Run by layout/Makefile: magic -dnull -noconsole -rcfile sky130A.magicrc layout/tunref_chop.tcl
# Devices come from the kit's generator (nfet_01v8_lvt and pfet_01v8_lvt, one finger each, with their own tap
# rings); wiring is explicit boxes below. Units: um; the origin is the centre of the first nfet.
#
# Four transmission gates in four columns, nfets below, pfets above in one n-well:
#   column 0: IN -> OP on PH2   column 1: IP -> OP on PH1  |  column 2: IN -> ON on PH1   column 3: IP -> ON on PH2
# The layout is mirror-symmetric about the axis between columns 1 and 2, which maps OP to ON, IP to IN and each
# phase to itself: each output has one PH1 gate and one PH2 gate of the same drawing, the same strap lengths and
# the same crossings, so the charge each clock edge injects into OP equals what it injects into ON, up to
# mismatch. Each gate's source/drain straps (metal1) run up through the channel between the rows; three metal2
# tracks there carry, bottom to top, IN, OP|ON (OP on the left half, ON on the right) and IP in the left half,
# and IP, ON, IN in the right: the input tracks swap heights at the axis, since the mirror maps IN onto IP.
# (With both input tracks at one height over the full width, the drawn chopper's residual was 0.43 to 1.09 uV
# against none on the schematic; bench chop_inj, `signoff run signoff/tunref_chop.toml`.) Clock buses
# (metal2, full width): PH1, PH2 below the nfets, PH1B, PH2B above the pfets.
set here [file dirname [file normalize [info script]]]
set outdir [file normalize $here/../build/layout]
file mkdir $outdir
cd $outdir

snap internal
set NF [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1]
set PF [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 guard 1 topc 1 botc 0]

cellname create tunref_chop
load tunref_chop

# the drawing primitives (f, rect, wire, via1, mcon), shared by the three layout scripts
source [file join $here draw.tcl]
# place a generated device with its origin (the device's centre) at (x,y)
proc place {cell x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $cell child 0 0 parent [f $x] [f $y]
}

set PXC 2.6          ;# column pitch
set YP 6.0           ;# pfet row
proc cx {k} { return [expr {$k * $::PXC}] }
set XA [expr {-2.0}]
set XB [expr {[cx 3] + 2.0}]
# metal2 tracks in the channel, and clock buses
set TIN 2.0
set TOUT 3.0
set TIP 4.0
set YPH1 -1.8
set YPH2 -2.6
set YPH1B [expr {$YP + 1.8}]
set YPH2B [expr {$YP + 2.6}]

# n-well over the whole pfet row (the generator's wells would lie too close apart)
rect nwell [expr {[cx 0] - 1.455}] [expr {$YP - 1.13}] [expr {[cx 3] + 1.455}] [expr {$YP + 1.13}]

# column k: gate phase (nfet, pfet), and the side (-1 left, +1 right) of its input strap; the output strap
# is on the other side. Columns 2 and 3 mirror 1 and 0.
set cols {
    0 PH2 PH2B -1 IN
    1 PH1 PH1B -1 IP
    2 PH1 PH1B  1 IN
    3 PH2 PH2B  1 IP
}
foreach {k ph phb sin net} $cols {
    set x [cx $k]
    place $NF $x 0
    place $PF $x $YP
    foreach s {-1 1} {
        # source/drain strap: nfet pad (x +-0.105..0.335) up out of its ring, out to x +-0.7, up the channel,
        # in to the pfet pad (x +-0.205..0.435), up into it
        rect metal1 [expr {$x + $s*0.105}] 0.0 [expr {$x + $s*0.335}] 1.4
        rect metal1 [expr {$x + $s*0.105}] 1.1 [expr {$x + $s*0.83}] 1.4
        rect metal1 [expr {$x + $s*0.57}] 1.1 [expr {$x + $s*0.83}] [expr {$YP - 1.1}]
        rect metal1 [expr {$x + $s*0.205}] [expr {$YP - 1.4}] [expr {$x + $s*0.83}] [expr {$YP - 1.1}]
        rect metal1 [expr {$x + $s*0.205}] [expr {$YP - 1.4}] [expr {$x + $s*0.435}] [expr {$YP - 0.1}]
        if {$s == $sin} {
            # the input's track: IN low and IP high in the left half, the other way round in the right half
            set low [expr {($net eq "IN") == ($k < 2)}]
            via1 [expr {$x + $s*0.7}] [expr {$low ? $TIN : $TIP}]
        } else {
            via1 [expr {$x + $s*0.7}] $TOUT
        }
    }
    # gates: nfet gate pad (x +-0.145, y -0.445..-0.215) down to its bus; pfet gate pad up to its bus
    set yb [expr {$ph eq "PH1" ? $YPH1 : $YPH2}]
    rect metal1 [expr {$x - 0.145}] $yb [expr {$x + 0.145}] -0.3
    via1 $x $yb
    set yt [expr {$phb eq "PH1B" ? $YPH1B : $YPH2B}]
    rect metal1 [expr {$x - 0.155}] [expr {$YP + 0.3}] [expr {$x + 0.155}] $yt
    via1 $x $yt
}
# metal2: clock buses over the full width; OP on the left half of the middle track, ON on the right (mirror)
foreach y [list $YPH1 $YPH2 $YPH1B $YPH2B] {
    wire metal2 0.15 $XA $y $XB $y
}
wire metal2 0.15 $XA $TOUT [expr {[cx 1] + 0.7}] $TOUT
wire metal2 0.15 [expr {[cx 2] - 0.7}] $TOUT $XB $TOUT
# input tracks: IN and IP change heights at the axis, so that the mirror, which maps IN to IP, maps the
# drawing onto itself (each input lies next to the same straps and buses in its half as the other in its own).
# IN jogs on metal2 through the gap between OP and ON; IP crosses it on metal3.
set XM [expr {([cx 1] + [cx 2]) / 2.0}]
wire metal2 0.15 $XA $TIN $XM $TIN
wire metal2 0.15 $XM $TIN $XM $TIP
wire metal2 0.15 $XM $TIP $XB $TIP
set xl [expr {$XM - 0.6}]
set xr [expr {$XM + 0.6}]
wire metal2 0.15 $XA $TIP $xl $TIP
wire metal2 0.15 $xr $TIN $XB $TIN
proc via2 {x y} {
    rect metal2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via2 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
via2 $xl $TIP
via2 $xr $TIN
wire metal3 0.2 $xl $TIP $xl $TIN
wire metal3 0.2 $xl $TIN $xr $TIN

# VSS: locali along the bottom sides of the nfet tap rings (y -0.925..-0.755), metal1 pads at both ends
rect locali [expr {[cx 0] - 1.8}] -0.925 [expr {[cx 3] + 1.8}] -0.755
mcon [expr {[cx 0] - 1.55}] -0.84
mcon [expr {[cx 3] + 1.55}] -0.84
# VDD: locali along the top sides of the pfet tap rings (y +0.78..+0.95 from the row), metal1 pads at both ends
rect locali [expr {[cx 0] - 1.9}] [expr {$YP + 0.78}] [expr {[cx 3] + 1.9}] [expr {$YP + 0.95}]
mcon [expr {[cx 0] - 1.65}] [expr {$YP + 0.865}]
mcon [expr {[cx 3] + 1.65}] [expr {$YP + 0.865}]

# ---- ports: labels on metal, numbered in the schematic's order ----
proc pin {name layer x y n} {
    box values [f [expr {$x - 0.1}]] [f [expr {$y - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
set xa [expr {$XA + 0.2}]
set xb [expr {$XB - 0.2}]
pin IP metal2 $xa $TIP 1
pin IN metal2 $xa $TIN 2
pin OP metal2 $xa $TOUT 3
pin ON metal2 $xb $TOUT 4
pin PH1 metal2 $xa $YPH1 5
pin PH1B metal2 $xa $YPH1B 6
pin PH2 metal2 $xa $YPH2 7
pin PH2B metal2 $xa $YPH2B 8
pin VDD metal1 [expr {[cx 0] - 1.65}] [expr {$YP + 0.865}] 9
pin VSS metal1 [expr {[cx 0] - 1.55}] -0.84 10

select top cell
puts "tunref_chop bbox (internal units): [box values]"
save tunref_chop
gds write tunref_chop.gds
quit -noprompt
