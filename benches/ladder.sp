TUNREF ladder: VREF at all 64 trim codes with an ideal amplifier forcing SA = SB (design review R12)
* The core and the trim cell alone. A bench integrator (1 mS into 10 pF) stands in for the chopped loop and
* forces the same equilibrium SA = SB; VREF starts at 1.25 V (.ic), on the reference's own solution (with an
* ideal amplifier a bandgap has a second one near 0.4 V, which an operating point may find). The code steps
* through 0..63, one code every 2 us (the integrator settles by e in ~0.12 us); the post script reads VREF at
* the end of each step, fits a line through the 64 readings and prints the step, the largest deviation from
* the line (INL) and the largest step error (DNL), both in LSB.
.param tcode=2u
vsup vdd 0 dc {vdd}
* bit k of code = floor(time/tcode): floor(time/(tcode 2^k)) - 2 floor(time/(tcode 2^(k+1)))
bt0 t0 0 v={vdd}*(floor(time/tcode)-2*floor(time/(2*tcode)))
bt1 t1 0 v={vdd}*(floor(time/(2*tcode))-2*floor(time/(4*tcode)))
bt2 t2 0 v={vdd}*(floor(time/(4*tcode))-2*floor(time/(8*tcode)))
bt3 t3 0 v={vdd}*(floor(time/(8*tcode))-2*floor(time/(16*tcode)))
bt4 t4 0 v={vdd}*(floor(time/(16*tcode))-2*floor(time/(32*tcode)))
bt5 t5 0 v={vdd}*(floor(time/(32*tcode))-2*floor(time/(64*tcode)))
xcore vref sa ttop tbot 0 tunref_core
xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim
* VREF up moves SB up more than SA: a current 1 mS x (SA - SB) into VREF is negative feedback
gint 0 vref sa sb 1m
cint vref 0 10p
.ic v(vref)=1.25
.control
set num_threads=1
tran 20n 128u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ladder.dat v(vref)
.endc
.end
