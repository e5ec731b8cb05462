TUNREF line: VREF change from vdd_min to vdd_max, each averaged over whole chopping periods
* The supply ramps from 0 to the corner's own {vdd} (every node from 0, uic) and starts the reference there,
* moves to vdd_min in 10 us from 60 us, then to vdd_max in 10 us from 240 us; each window (4 whole periods)
* starts after the notch's release from start-up (about 140 us at tt) and 40 us or more after the supply's last
* move: [200, 240] and [290, 330] us.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd} 60u {vdd} 70u {vdd_min} 240u {vdd_min} 250u {vdd_max})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref hold tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1) v(hold) v(clk)
.control
set num_threads=1
tran 250n 335u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata line.dat v(vref) v(xdut.ph1) v(hold) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
