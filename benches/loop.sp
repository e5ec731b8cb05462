TUNREF loop: loop gain and phase margin from .ac in each frozen chopper state, notch switches held closed
* Two copies of the bench wiring with the clock generator replaced by DC levels (benches/frozen_wiring.inc): x1
* with the choppers straight (PH1), x2 crossed (PH2); all notch switches closed, so the notch is one integrator
* of 2Cs + Ch (an .ac run has no sample delay: the z-domain check of both roots is the step bench and
* doc/review.md R1). The loop is broken at VG: LBRK shorts the notch's output to the follower's gate at DC, and
* the AC test source drives the gate through CBRK; loop gain = -v(vgn)/v(vgf). The operating point must hold
* VREF within 3% of 1.25 V (R8); .nodeset starts the solver at the live state, not the bandgap's zero state.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/frozen_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 dc {vdd}
x1 vdd 0 t0 t1 t2 t3 t4 t5 vref1 vgn1 vgf1 tunref_frozen chop=1
x2 vdd 0 t0 t1 t2 t3 t4 t5 vref2 vgn2 vgf2 tunref_frozen chop=0
lbrk1 vgn1 vgf1 1e12
cbrk1 vgf1 inj1 1e6
vinj1 inj1 0 dc 0 ac 1
lbrk2 vgn2 vgf2 1e12
cbrk2 vgf2 inj2 1e6
vinj2 inj2 0 dc 0 ac 1
cload1 vref1 0 {c_load}
cload2 vref2 0 {c_load}
.nodeset v(vref1)=1.25 v(vref2)=1.25
.control
set num_threads=1
op
let vr1 = v(vref1)
let vr2 = v(vref2)
let vg1 = v(vgn1)
let vg2 = v(vgn2)
echo "op_vref_state1_v = $&vr1"
echo "op_vref_state2_v = $&vr2"
echo "op_vg_state1_v = $&vg1"
echo "op_vg_state2_v = $&vg2"
* the OTA's input common mode, for the OTA-alone bench (benches/ota_ac.sp, its vcm_ota parameter)
let cm1 = v(x1.cip)
echo "op_cm_state1_v = $&cm1"
ac dec 40 0.1 100meg
let lg1 = -v(vgn1)/v(vgf1)
let lg2 = -v(vgn2)/v(vgf2)
let db1 = db(lg1)
let db2 = db(lg2)
let ph1 = 180/pi*cph(lg1)
let ph2 = 180/pi*cph(lg2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat db1 ph1 db2 ph2
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
