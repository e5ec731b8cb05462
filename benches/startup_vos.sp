TUNREF startup_vos: start-up with a 3-sigma offset of each sign inside the choppers
* As the startup bench (10 us supply ramp, every node from 0, uic, CLK following the supply), on two copies of the
* bench wiring (benches/probe_wiring.inc) with +10 mV and -10 mV inside the choppers (second review, case 1: with
* chopping held during start-up such an offset would settle VREF ~116 mV off). The figure is the later settling
* of the two; a copy not settled by the end of the final window (210 us + 4 periods) gives 250 us, a lower bound.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
.param vos3s=10m
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xpos vdd 0 clk t0 t1 t2 t3 t4 t5 vrefp holdp tunref_probe vos={vos3s}
xneg vdd 0 clk t0 t1 t2 t3 t4 t5 vrefn holdn tunref_probe vos={-vos3s}
cloadp vrefp 0 {c_load}
cloadn vrefn 0 {c_load}
.save v(vrefp) v(vrefn) v(xpos.ph1) v(xneg.ph1) v(holdp) v(holdn) v(clk)
.control
set num_threads=1
tran 250n 255u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(vrefp) v(vrefn) v(xpos.ph1) v(xneg.ph1) v(holdp) v(holdn) v(clk)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
