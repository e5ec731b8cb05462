TUNREF load: the largest DC load current drawn from VREF for which VREF stays within 0.1% of its no-load value
* Design review R18: the output only sinks. The follower (spice/tunref_out.spice) takes what the core does not
* from the current source of 13 units on IBP; a load drawn from VREF to ground takes from that same source, and
* once the load passes what the follower carried the follower is off, the loop has lost VREF and VREF falls.
* The limit is a large-signal one, set by the current source, so it is taken at DC: two copies of the bench
* wiring with the clock generator replaced by DC levels (benches/frozen_wiring.inc), choppers straight (x1) and
* crossed (x2), all notch switches closed (the notch is then a DC path from the OTA to VG), loop closed.
* Method, two operating points and no sweep: (1) no load, VREF0 of each state; (2) each copy's VREF held at
* 0.999 times the two states' mean VREF0 by a voltage source through 1 mOhm, and the current that source takes.
* By substitution, that second operating point is the circuit's own with that current drawn from VREF to
* ground: the current is the load at which VREF has fallen by 0.1%, with no step resolution. VREF falls
* monotonically with the load (the loop holds it, then the follower is off; a scratch DC sweep at tt, 0 to
* 10 uA in 0.01 uA steps, without signoff's start-up file, never rose), so every smaller load keeps VREF
* within 0.1%. The figure is the smaller of the two states' currents (chopping averages the states; at the limit
* each falls steeply, so the smaller is the bound). Before (2) the source hangs on 1 Tohm: at no load it draws
* (VREF - 1.25 V) / 1 Tohm, picoamperes.
* Not a DC sweep of the load: under signoff's start-up file (ngbehavior=hsa) every point of such a sweep fell
* back to gmin stepping (10 to 17 s of CPU a point, scratch runs at tt); nor a transient ramp of the load on the
* frozen loop: at 20 uA/ms VREF lagged 3.3 mV behind its DC value at 1 uA already (scratch, tt).
* Figures (`signoff sim CONFIG load --corner C` with this bench in a scratch configuration): max_load_ua 5.867
* at tt, 3.536 at ss_cold, 9.749 at ff_hot; 19, 20 and 9 s of CPU. At the limit the follower carries picoamperes
* at tt and ss_cold and 0.02 uA at ff_hot, against 5.85, 3.52 and 9.76 uA at no load (a scratch copy of this deck
* with an ammeter in the follower's drain): the follower's current source sets the limit.
* Checked once against the chopped loop at tt (scratch decks: the product with a DC load ramped in from 150 to
* 170 us, 10 pF, means over 4 whole chopping periods): no load 1.252301 V; 5.0 uA, 1.252172 to 1.252175 V from
* 330 us on; 5.7 uA (97% of this bench's 5.867 uA), 1.252080 V at 610..650 us (-0.22 mV, inside 0.1%),
* but 3.5 mV low at 250..290 us and a tail of some 50 us near the limit; 6.0 uA (102%), 1.238238 V at
* 290..330 us, against
* 1.238946 V for the frozen loop at DC (a DC sweep without signoff's start-up file). The DC limit holds for the
* chopped loop to within 3%.
* The post script (tunref/loadpost.py) proves the reference alive first (both states' VREF within 3% of
* 1.25 V at no load, R8) and prints max_load_ua and the node voltages at the limit.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/frozen_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 dc {vdd}
x1 vdd 0 t0 t1 t2 t3 t4 t5 vref1 vg1 vg1 tunref_frozen chop=1
x2 vdd 0 t0 t1 t2 t3 t4 t5 vref2 vg2 vg2 tunref_frozen chop=0
cload1 vref1 0 {c_load}
cload2 vref2 0 {c_load}
* the forcing sources, open (1 Tohm) for the no-load operating point
rforce1 vref1 f1 1e12
vforce1 f1 0 dc 1.25
rforce2 vref2 f2 1e12
vforce2 f2 0 dc 1.25
.nodeset v(vref1)=1.25 v(vref2)=1.25
.control
set num_threads=1
op
let vr1 = v(vref1)
let vr2 = v(vref2)
let vgn1 = v(vg1)
let vgn2 = v(vg2)
let ib1 = v(x1.ibp)
echo "op_vref_state1_v = $&vr1"
echo "op_vref_state2_v = $&vr2"
echo "op_vg_state1_v = $&vgn1"
echo "op_vg_state2_v = $&vgn2"
echo "op_ibp_state1_v = $&ib1"
let vt = 0.999*(vr1 + vr2)/2
echo "op_target_v = $&vt"
alter vforce1 dc = $&vt
alter vforce2 dc = $&vt
alter rforce1 = 1e-3
alter rforce2 = 1e-3
op
* the current into each forcing source, flowing from VREF to ground, is the load at the limit
let il1 = i(vforce1)*1e6
let il2 = i(vforce2)*1e6
let lv1 = v(vref1)
let lv2 = v(vref2)
let lg1 = v(vg1)
let lg2 = v(vg2)
let lb1 = v(x1.ibp)
echo "lim_iload_state1_ua = $&il1"
echo "lim_iload_state2_ua = $&il2"
echo "lim_vref_state1_v = $&lv1"
echo "lim_vref_state2_v = $&lv2"
echo "lim_vg_state1_v = $&lg1"
echo "lim_vg_state2_v = $&lg2"
echo "lim_ibp_state1_v = $&lb1"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
