TUNREF offset: residual OTA input offset with chopping on, averaged over whole chopping periods
* The product as wired, code 32; in a mismatch sample its own devices give the offset. Figure: |mean(SA - SB)|
* over 4 whole periods from 180 us (after the notch's release from start-up, about 140 us at tt), in uV. Every node starts at 0 (uic) under a supply ramp.
* A stuck chopper (design review R10) shows elsewhere: the ripple bench prints the residual of 10 mV put inside
* the choppers at every corner (its own row, residual_3sigma), and the planted fault input_chopper_held fails it.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(hold) v(clk)
.control
set num_threads=1
tran 250n 225u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata offset.dat v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
