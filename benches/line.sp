TUNREF line: VREF change from vdd_min to vdd_max, each averaged over whole chopping periods
* The supply ramps from 0 to vdd_min, holds, then moves to vdd_max in 10 us; each window (10 periods) lies after
* the loop has settled from the previous change.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd_min} 250u {vdd_min} 260u {vdd_max})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref tunref
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1)
.control
set num_threads=1
tran 250n 465u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata line.dat v(vref) v(xdut.ph1)
.endc
.end
