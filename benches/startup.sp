TUNREF startup: time from the start of a 10 us supply ramp until VREF stays within 0.5% of its final value
* Every node starts at 0 (uic, no .ic on VG or the notch capacitors: design review R2); CLK follows the supply.
* One copy, the product (xdut), for the specification's row; the same start with a 3-sigma offset of each sign
* inside the choppers is the bench startup_vos (benches/startup_vos.sp, a row of the project's own), so that a
* planted fault that kills the reference reruns this one-copy deck only (design review R15).
* The final value is the mean of 4 whole periods from 210 us; a copy not settled by then gives the end of that
* window, 250 us, a lower bound that fails the 200 us row.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref
cload  vref  0 {c_load}
.save v(vref) v(xdut.ph1) v(hold) v(clk)
.control
set num_threads=1
tran 250n 255u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(vref) v(xdut.ph1) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
