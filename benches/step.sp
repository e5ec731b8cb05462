TUNREF step: a 1 mV step in series with SA, outside the choppers, chopping and notch running
* Period averages of VREF from 200 us: 4 periods before the step (at 240 us) and 12 after: overshoot_pct beyond
* the final change, and the alternating part of successive averages (design review R1). Every node starts at 0
* (uic) under a supply ramp.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref_probe vstep=1m tstep=240u
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1) v(hold) v(clk)
.control
set num_threads=1
tran 250n 365u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.dat v(vref) v(xdut.ph1) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
