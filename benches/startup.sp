TUNREF startup: time from the start of a 10 us supply ramp until VREF stays within 0.5% of its final value
* Every node starts at 0 (uic, no .ic on VG or the notch capacitors: design review R2); CLK follows the supply.
* Three copies: the product (xdut) and the bench wiring with a 3-sigma offset of each sign inside the choppers
* (second review, case 1: with chopping held during start-up such an offset would settle VREF ~116 mV off).
* The final value is the mean of 4 whole periods from 210 us; the figure is the latest settling of the three
* (a copy not settled by then gives the end of that window, 250 us, a lower bound that fails the 200 us row).
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
.param vos3s=10m
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut vdd 0 clk t0 t1 t2 t3 t4 t5 vref  tunref
xpos vdd 0 clk t0 t1 t2 t3 t4 t5 vrefp tunref_probe vos={vos3s}
xneg vdd 0 clk t0 t1 t2 t3 t4 t5 vrefn tunref_probe vos={-vos3s}
cload  vref  0 {c_load}
cloadp vrefp 0 {c_load}
cloadn vrefn 0 {c_load}
.save v(vref) v(vrefp) v(vrefn) v(xdut.ph1) v(xpos.ph1) v(xneg.ph1)
.control
set num_threads=1
tran 250n 255u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(vref) v(vrefp) v(vrefn) v(xdut.ph1) v(xpos.ph1) v(xneg.ph1)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
