TUNREF line: VREF change from vdd_min to vdd_max, each averaged over whole chopping periods
* The supply ramps from 0 to vdd_min, holds, then moves to vdd_max in 10 us; each window (10 periods) lies after
* the loop has settled from the previous change.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
* the supply ramps to the corner's own {vdd} and starts the reference there, steps to vdd_min at 60 us and to
* vdd_max at 260 us; each window starts 90 us or more after its step
vsup vdd 0 pwl(0 0 {t_ramp} {vdd} 60u {vdd} 70u {vdd_min} 260u {vdd_min} 270u {vdd_max})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1)
.control
set num_threads=1
tran 250n 475u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata line.dat v(vref) v(xdut.ph1)
.endc
.end
