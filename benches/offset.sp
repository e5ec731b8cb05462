TUNREF offset: residual OTA input offset with chopping on, averaged over whole chopping periods
* Two copies in one transient, code 32: the product as wired (xdut; in a mismatch sample its own devices give
* the offset), and the bench wiring with a 3-sigma offset put inside the choppers (xvos, design review R10), whose
* residual a project goal bounds so that a stuck chopper fails at every corner. Figure: |mean(SA - SB)| over
* 10 whole periods after settling (from 200 us), in uV. Every node starts at 0 (uic) under a supply ramp.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
* 3-sigma offset inside the choppers: at least 10 mV (architecture, Budgets; see doc/review.md R10)
.param vos3s=10m
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref tunref
xvos vdd 0 clk t0 t1 t2 t3 t4 t5 vref3s tunref_probe vos={vos3s}
cload vref 0 {c_load}
cload3 vref3s 0 {c_load}
.save v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(vref3s) v(xvos.ph1) v(xvos.sa) v(xvos.sb)
.control
set num_threads=1
tran 250n 305u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata offset.dat v(vref) v(xdut.ph1) v(xdut.sa) v(xdut.sb) v(vref3s) v(xvos.ph1) v(xvos.sa) v(xvos.sb)
.endc
.end
