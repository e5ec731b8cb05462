TUNREF chop_inj: charge-injection residual of the drawn input chopper alone, with ideal phases
* The row of signoff/tunref_chop.toml on the chopper alone (its extracted layout under signoff run). Both
* inputs hang from one DC level (0.7 V, within SA's 0.48 to 0.79 V over the corners: vbe_q1_v of the bench
* core_ideal, `signoff sim signoff/tunref_core.toml core_ideal --schematic`) through equal source resistances
* of 25 kOhm, a stand-in for the tens of kOhm that the core and the trim replica R5 present; the outputs
* drive the OTA's input pair as drawn in spice/tunref_ota.spice (nfet_01v8_lvt W=20 L=4, 2 uA tail, drains held
* at VDD), whose gates are the chopper's load. Ideal 100 kHz phases, non-overlapping, 20 ns dead time and 1 ns
* edges; PH1B and PH2B are the exact complements. With no input signal, what reaches the OTA is the switches'
* injected charge: each edge kicks OP and ON, and the kicks settle through the gates and the 25 kOhm sources.
* The OTA's output chopper multiplies its input by m = +1 in PH1 and -1 in PH2, so the chopper's residual
* offset at the OTA input is the average of m (V(OP) - V(ON)) over whole periods: residual_uv, its magnitude.
* Alike gates and mirror-symmetric wiring make the kicks into OP and ON equal, so it is small; vd_avg_uv, the
* plain average of V(OP) - V(ON), is the part that stays chopped (ripple, which the notch removes).
* Four whole periods after two of settling; 0.5 ns maximum step, so each edge's kick is resolved. The measures
* run in the control section: under ngspice -b a deck's own .meas results are printed but kept as no vector.
.param tper = {2 / f_clk}
.param tdead = 20n
.param tedge = 1n
vsup vdd 0 dc {vdd}
vcm cm 0 dc 0.7
rsa cm ip 25k
rsb cm in 25k
xdut ip in op on ph1 ph1b ph2 ph2b vdd 0 tunref_chop
* the OTA's input pair as the load
xm1 vdd op tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vdd on tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
itail tail 0 dc 2u
* phases: PH1 high in the first half period, PH2 in the second, each shortened by the dead time
vph1 ph1 0 pulse(0 {vdd} {tdead} {tedge} {tedge} {tper/2 - tdead - tedge} {tper})
vph1b ph1b 0 pulse({vdd} 0 {tdead} {tedge} {tedge} {tper/2 - tdead - tedge} {tper})
vph2 ph2 0 pulse(0 {vdd} {tper/2 + tdead} {tedge} {tedge} {tper/2 - tdead - tedge} {tper})
vph2b ph2b 0 pulse({vdd} 0 {tper/2 + tdead} {tedge} {tedge} {tper/2 - tdead - tedge} {tper})
* tper also in the control section, for the windows
.csparam tper = {2 / f_clk}
.control
set num_threads=1
save v(op) v(on) v(ph1) v(ph2) v(vdd)
let t0 = 2 * tper
let t1 = 6 * tper
tran 0.5n $&t1 0 0.5n
let vd = v(op) - v(on)
let vdm = (v(op) - v(on)) * (v(ph1) - v(ph2)) / v(vdd)
meas tran vd_avg avg vd from=$&t0 to=$&t1
meas tran vdm_avg avg vdm from=$&t0 to=$&t1
let vd_avg_uv = vd_avg * 1e6
let residual_uv = abs(vdm_avg) * 1e6
echo "vd_avg_uv = $&vd_avg_uv"
echo "residual_uv = $&residual_uv"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
