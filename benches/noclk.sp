TUNREF noclk: CLK stops for 60 us after start-up and restarts; the missing-clock hold keeps the loop from running unchopped (R3, R20)
* As startup_vos (10 us supply ramp, every node from 0, uic), two copies of the bench wiring (probe_wiring.inc) with
* +10 mV and -10 mV inside the choppers (a 3-sigma offset: a loop left unchopped would move VREF by ~116 mV). Each
* copy has its own CLK: the +10 mV copy's stops LOW from its falling edge at 200 us, the -10 mV copy's stops HIGH
* from its rising edge at 202.5 us; both run again from 261 us (the -10 mV copy's first edge falls at 261 us, the
* +10 mV copy's rises at 262.5 us). Each copy's HOLD (the clock generator's hold flag) marks the switch-overs: it rises when the
* detector opens every notch switch and falls when CLK is back; tunref/noclkpost.py prints dev_max_pct and
* settle_dev_pct.
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/probe_wiring.inc
.include $ROOT/benches/fixture.inc
.param vos3s=10m
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
* gates: gl passes CLK (1) except 201..261 us; gh forces CLK high (1) from 203.5 to 261 us; 1 ns edges while CLK is
* steady, so the gates make no CLK edge of their own except the -10 mV copy's falling edge at 261 us
vgl gl 0 pwl(0 1 201u 1 201.001u 0 261u 0 261.001u 1)
vgh gh 0 pwl(0 0 203.5u 0 203.501u 1 261u 1 261.001u 0)
* gated at the bench clock's source (clks), each copy through its own 1 kOhm as the fixture's CLK
bclkl clkls 0 v=v(clks)*v(gl)
bclkh clkhs 0 v=max(v(clks),v(vdd)*v(gh))
rclkl clkls clkl 1k
rclkh clkhs clkh 1k
xpos vdd 0 clkl t0 t1 t2 t3 t4 t5 vrefp holdp tunref_probe vos={vos3s}
xneg vdd 0 clkh t0 t1 t2 t3 t4 t5 vrefn holdn tunref_probe vos={-vos3s}
cloadp vrefp 0 {c_load}
cloadn vrefn 0 {c_load}
.save v(vrefp) v(vrefn) v(xpos.ph1) v(xneg.ph1) v(holdp) v(holdn)
.control
set num_threads=1
* the hold starts and ends on internal edges (the detector, not CLK): a truncation tolerance of 7, ngspice's default,
* so that a time step does not jump across them (the product's benches take 20: their edges are CLK's breakpoints)
option trtol=7
tran 250n 380u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noclk.dat v(vrefp) v(vrefn) v(xpos.ph1) v(xneg.ph1) v(holdp) v(holdn)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
