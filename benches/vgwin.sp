TUNREF vgwin: the follower's gate voltage VG against the OTA's output range (design review R6, R14)
* x1: the frozen loop (choppers straight, notch switches closed), closed: its operating point gives VG.
* x3: a second copy with the loop opened at VG: the follower's gate VGF is held at x1's VG (so the core, the
* trim and the OTA's inputs sit where the closed loop puts them), and the OTA's output, through the closed notch
* switches, is forced by VOUT and ramped from 0 to VDD in 2 ms and back to 0 in 2 ms (a quasi-static sweep: the
* transient's own step control converges where a DC sweep fell back to gmin stepping at every point). The OTA's
* output resistance dV/dI along the ramps is its gain's shape:
* the output range is where it stays at or above 0.5 Gohm. Run at each corner and at vdd_min and vdd_max
* (`--at vdd=1.7,1.9`), this gives the VG window table (doc/review.md, R6 and R14).
* Up and down: the notch capacitors' C dV/dt current and the OTA's own capacitances, which change by about a
* picofarad where its wide cascodes leave saturation, flip sign with the ramp's direction, so the post script
* averages the two ramps' conductance and they drop out (one 1 ms ramp read that C(V) dV/dt, ~2 nA, as output
* conductance: design notes). The trim code is 32, driven here without the bench clock, which nothing in the
* frozen wiring uses and which would force time points every 2.5 us.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/frozen_wiring.inc
vsup vdd 0 dc {vdd}
* trim code 32: T5 high, T0..T4 low
bt0 t0 0 v=0
bt1 t1 0 v=0
bt2 t2 0 v=0
bt3 t3 0 v=0
bt4 t4 0 v=0
bt5 t5 0 v=v(vdd)
x1 vdd 0 t0 t1 t2 t3 t4 t5 vref1 vg1 vg1 tunref_frozen chop=1
x3 vdd 0 t0 t1 t2 t3 t4 t5 vref3 vgn3 vgf3 tunref_frozen chop=1
vgf3 vgf3 0 dc 0.7
vout vgn3 0 dc 0.7 pwl(0 0 2m {vdd} 4m 0)
cload1 vref1 0 {c_load}
cload3 vref3 0 {c_load}
.nodeset v(vref1)=1.25 v(vref3)=1.25 v(vg1)=0.7
.control
set num_threads=1
op
let vr1 = v(vref1)
let vgop = v(vg1)
echo "op_vref_state1_v = $&vr1"
echo "op_vg_v = $&vgop"
alter vgf3 dc = $&vgop
alter vout dc = $&vgop
op
let vr3 = v(vref3)
echo "op_vref_state2_v = $&vr3"
tran 10u 4m
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata vgwin.dat v(vgn3) i(vout) v(vref3)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
