TUNREF clkdet: the clock generator's missing-clock detector, loaded by the chopper, the OTA and the notch
* CLK runs at the corners of its accepted range (180 kHz at 40% and 60% duty, 220 kHz at 40% and 60%), then
* stops LOW after a falling edge at 80.61 us and HIGH after a rising edge at 107.61 us, 12 us each, with three
* periods after each return, in which HOLD must fall at a notch edge.
* tunref/clkdetpost.py prints the delay from CLK's last edge to HOLD's rise and the HOLD rises while CLK runs.
vsup vdd 0 pwl(0 0 1u {vdd})

* bench clock: 0/1 edges of 2 ns scaled by the supply, through 1 kOhm
vclkn clkn 0 pwl(0 0 2.5000u 0 2.5020u 1 5.0000u 1 5.0020u 0 7.5000u 0 7.5020u 1
+ 10.0000u 1 10.0020u 0 12.5000u 0 12.5020u 1 15.0000u 1 15.0020u 0 18.3333u 0 18.3353u 1
+ 20.5556u 1 20.5576u 0 23.8889u 0 23.8909u 1 26.1111u 1 26.1131u 0 29.4444u 0 29.4464u 1
+ 31.6667u 1 31.6687u 0 33.8889u 0 33.8909u 1 37.2222u 1 37.2242u 0 39.4444u 0 39.4464u 1
+ 42.7778u 1 42.7798u 0 45.0000u 0 45.0020u 1 48.3333u 1 48.3353u 0 51.0606u 0 51.0626u 1
+ 52.8788u 1 52.8808u 0 55.6061u 0 55.6081u 1 57.4242u 1 57.4262u 0 60.1515u 0 60.1535u 1
+ 61.9697u 1 61.9717u 0 63.7879u 0 63.7899u 1 66.5152u 1 66.5172u 0 68.3333u 0 68.3353u 1
+ 71.0606u 1 71.0626u 0 72.8788u 0 72.8808u 1 75.6061u 1 75.6081u 0 78.1061u 0 78.1081u 1
+ 80.6061u 1 80.6081u 0 92.6061u 0 92.6081u 1 95.1061u 1 95.1081u 0 97.6061u 0 97.6081u 1
+ 100.1061u 1 100.1081u 0 102.6061u 0 102.6081u 1 105.1061u 1 105.1081u 0 107.6061u 0 107.6081u 1
+ 119.6061u 1 119.6081u 0 122.1061u 0 122.1081u 1 124.6061u 1 124.6081u 0 127.1061u 0 127.1081u 1
+ 129.6061u 1 129.6081u 0 132.1061u 0 132.1081u 1 134.6061u 1 134.6081u 0)
bclk clks 0 v=v(vdd)*v(clkn)
rclk clks clk 1k

* start-up flag: high through the supply ramp, released at 3 us, through 10 kOhm
vntn ntn 0 pwl(0 1 3u 1 3.002u 0)
bnt nts 0 v=v(vdd)*v(ntn)
rnt nts nt 10k

* the clock generator and its loads at a DC operating point
xclk clk nt ph1 ph1b ph2 ph2b na nab nb nbb hold holdb vdd 0 tunref_clkgen
xchop sa sb cip cin ph1 ph1b ph2 ph2b vdd 0 tunref_chop
xota cip cin oto ph1 ph1b ph2 ph2b ibn vdd 0 tunref_ota
xnotch oto vg na nab nb nbb hold holdb vdd 0 tunref_notch
vsa sa 0 dc 0.67
vsb sb 0 dc 0.67
vvg vg 0 dc 0.7
iibn vdd ibn dc 1u

.save v(clk) v(ph1) v(na) v(nb) v(hold)
.control
set num_threads=1
* the detector's edges are internal, with no CLK breakpoint near them: ngspice's default truncation tolerance
option trtol=7
tran 20n 136u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata clkdet.dat v(clk) v(ph1) v(na) v(nb) v(hold)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
