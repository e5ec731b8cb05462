TUNREF idd: supply current averaged over whole chopping periods at steady state, clock generator included
* The supply ramps from 0 (every node starts at 0, uic); the post script checks that the reference is alive in
* the window (VREF within 3% of 1.25 V, PH1 toggling) before it prints idd_ua. Window: 4 periods from 200 us.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1) i(vsup) v(hold) v(clk)
.control
set num_threads=1
tran 250n 245u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata idd.dat v(vref) v(xdut.ph1) i(vsup) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
