TUNREF line: VREF change from vdd_min to vdd_max, each averaged over whole chopping periods
* The supply ramps from 0 to the corner's own {vdd} (every node from 0, uic) and starts the reference there,
* moves to vdd_min in 10 us from 60 us, then to vdd_max in 10 us from 160 us; each window (4 whole periods)
* starts 50 us (vdd_min) and 40 us (vdd_max) after the supply's move: [120, 160] and [210, 250] us.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd} 60u {vdd} 70u {vdd_min} 160u {vdd_min} 170u {vdd_max})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1)
.control
set num_threads=1
tran 250n 255u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata line.dat v(vref) v(xdut.ph1)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
