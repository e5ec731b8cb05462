TUNREF noise: output noise density at VREF at 1 kHz, an ESTIMATE from .noise in each frozen chopper state
* Two copies of the bench wiring with the clock generator replaced by DC levels, choppers straight (x1) and
* crossed (x2), all notch switches closed, loop closed. .noise cannot see chopping: the OTA's flicker noise,
* which chopping moves to 100 kHz and the notch removes, still stands in this frozen run at 1 kHz, so the figure
* is an upper estimate, labelled as such. Default solver (KLU breaks .noise).
.include $ROOT/spice/tunref.spice
.include $ROOT/benches/frozen_wiring.inc
.include $ROOT/benches/fixture.inc
vsup vdd 0 dc {vdd} ac 1
x1 vdd 0 t0 t1 t2 t3 t4 t5 vref1 vg1 vg1 tunref_frozen chop=1
x2 vdd 0 t0 t1 t2 t3 t4 t5 vref2 vg2 vg2 tunref_frozen chop=0
cload1 vref1 0 {c_load}
cload2 vref2 0 {c_load}
.nodeset v(vref1)=1.25 v(vref2)=1.25
.control
set num_threads=1
op
let vr1 = v(vref1)
let vr2 = v(vref2)
echo "op_vref_state1_v = $&vr1"
echo "op_vref_state2_v = $&vr2"
set wr_singlescale
set wr_vecnames
option numdgt=12
set filetype=ascii
* per state: the spectrum from 10 Hz to 1 MHz, then 1 kHz alone with each noise generator's share (the last
* argument asks ngspice for every generator's output density, the .1overf ones among them)
noise v(vref1) vsup dec 10 10 1meg
setplot noise1
wrdata noise1.dat onoise_spectrum
noise v(vref1) vsup lin 1 1k 1k 1
setplot noise3
write noise1k_1.raw
noise v(vref2) vsup dec 10 10 1meg
setplot noise4
wrdata noise2.dat onoise_spectrum
noise v(vref2) vsup lin 1 1k 1k 1
setplot noise6
write noise1k_2.raw
setplot
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
