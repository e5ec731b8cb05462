TUNREF ladder: VREF at all 64 trim codes with an ideal amplifier forcing SA = SB (design review R12)
* The core and the trim cell alone. A bench integrator (1 mS into 10 pF) stands in for the chopped loop and
* forces the same equilibrium SA = SB; the transient starts from the operating point with VI held at 1.25 V
* (.ic without uic), on the reference's own solution (with an ideal amplifier a bandgap has a second one near
* 0.4 V, which a free operating point finds; from all nodes at 0 (uic) the ideal servo ran away). The code steps
* through 0..63, one code every 10 us (the servo settles by e in about 1 us; a faster one rang with the
* tree's own poles); the post script reads VREF at
* the end of each step, fits a line through the 64 readings and prints the step, the largest deviation from
* the line (INL) and the largest step error (DNL), both in LSB.
.param tcode=10u
vsup vdd 0 dc {vdd}
* bit k of code floor(time/tcode): a square of period 2^(k+1) tcode, high in its second half (10 ns edges, so
* the transient's breakpoints fall on the edges)
vt0 t0 0 pulse(0 {vdd} {1*tcode} 10n 10n {1*tcode-10n} {2*tcode})
vt1 t1 0 pulse(0 {vdd} {2*tcode} 10n 10n {2*tcode-10n} {4*tcode})
vt2 t2 0 pulse(0 {vdd} {4*tcode} 10n 10n {4*tcode-10n} {8*tcode})
vt3 t3 0 pulse(0 {vdd} {8*tcode} 10n 10n {8*tcode-10n} {16*tcode})
vt4 t4 0 pulse(0 {vdd} {16*tcode} 10n 10n {16*tcode-10n} {32*tcode})
vt5 t5 0 pulse(0 {vdd} {32*tcode} 10n 10n {32*tcode-10n} {64*tcode})
xcore vref sa ttop tbot 0 tunref_core
xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim
* ideal amplifier: an integrator (1 mS into 10 pF at VI) and a buffer to VREF, which carries the core's current.
* VREF up moves SB up more than SA, so a current 1 mS x (SA - SB) into VI is negative feedback.
gint 0 vi sa sb 1m
cint vi 0 10p
evref vref 0 vi 0 1
.ic v(vi)=1.25
.control
set num_threads=1
tran 100n 640u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ladder.dat v(vref)
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
