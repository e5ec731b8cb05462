TUNREF vgwin: the follower's gate voltage VG against the OTA's output range (design review R6)
* x1: the frozen loop (choppers straight, notch switches closed), closed: its operating point gives VG.
* x3: a second copy with the loop opened at VG: the follower's gate VGF is held at x1's VG (so the core, the
* trim and the OTA's inputs sit where the closed loop puts them), and the OTA's output, through the closed notch
* switches, is forced by VOUT and ramped from 0 to VDD in 1 ms (a quasi-static sweep: the transient's own step
* control converges where a DC sweep fell back to gmin stepping at every point; the notch capacitors' constant
* C dV/dt current shifts I but not dI/dV). The OTA's output resistance dV/dI along the ramp is its gain's shape:
* the output range is where it stays within 6 dB of its peak. Run at each corner, this
* gives the VG window table (doc/review.md, R6).
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/frozen_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 dc {vdd}
x1 vdd 0 t0 t1 t2 t3 t4 t5 vref1 vg1 vg1 tunref_frozen chop=1
x3 vdd 0 t0 t1 t2 t3 t4 t5 vref3 vgn3 vgf3 tunref_frozen chop=1
vgf3 vgf3 0 dc 0.7
vout vgn3 0 dc 0.7 pwl(0 0 1m {vdd})
cload1 vref1 0 {c_load}
cload3 vref3 0 {c_load}
.nodeset v(vref1)=1.25 v(vref3)=1.25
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
tran 2u 1m
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata vgwin.dat v(vgn3) i(vout) v(vref3)
.endc
.end
