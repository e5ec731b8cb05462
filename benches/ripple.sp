TUNREF ripple: chopping ripple at VREF into 10 pF, peak to peak over whole chopping periods in steady state
* The bench wiring with a 3-sigma offset inside the choppers (design review R10): a nominal corner has no
* mismatch, and the ripple scales with the offset. The window holds 4 whole periods from 200 us, notch swaps
* included (R11). It also prints the residual of that offset, |mean(SA - SB)| over the same window in uV
* (residual_3sigma_uv, its own row): chopping must remove it to the offset row's own bound at every corner, so
* that a stuck chopper shows (R10, R19). Every node starts at 0 (uic) under a supply ramp.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
.param vos3s=10m
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref_probe vos={vos3s}
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(hold) v(clk)
.control
set num_threads=1
tran 250n 245u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple.dat v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
