TUNREF step: a 1 mV step in series with SA, outside the choppers, chopping and notch running
* Period averages of VREF from 10 periods before the step (at 250 us) to 20 after: overshoot_pct beyond the final change,
* and the alternating part of successive averages (design review R1).
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref tunref_probe vstep=1m tstep=250u
cload vref 0 {c_load}
.save v(vref) v(xdut.ph1)
.control
set num_threads=1
tran 250n 460u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.dat v(vref) v(xdut.ph1)
.endc
.end
