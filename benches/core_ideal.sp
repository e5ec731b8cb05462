TUNREF core_ideal: VREF of the drawn core at trim code 32 with an ideal amplifier, at the corner's temperature
* The row of signoff/tunref_core.toml on the core alone: tunref_core (its extracted layout under signoff run),
* closed by what the trim cell presents at code 32, and an ideal servo in place of the chopped OTA, as in the
* ladder and bow benches. At code 32 the trim cell (spice/tunref_trim.spice) is, in DC, its shunt RSH (8 unit
* segments w=1.41 l=0.5) across TTOP-TBOT and its 236-unit string in parallel, tapped at S99 (99 units above
* TBOT); its switch tree carries no DC current, so SB is that tap. The same units are drawn here, in series
* blocks of powers of two (no mismatch at these corners, so the units are alike). The servo, an integrator
* (1 mS into 10 pF) and a buffer to VREF that carries the core's current, forces SA = SB. The transient
* starts from the operating point with the servo's node held at 1.25 V (.ic without uic: an ideal bandgap
* also has a solution near 0.4 V, which a free operating point finds).
* Figures, at the end of 12 us (the servo settles by e in about 1 us): vref_v; the servo's residual SA - SB in
* uV (it shows that the servo closed); i_core_ua, the current the core and the trim network draw from VREF
* (both legs and R4), which the output stage must supply; i_leg_ua, the Q2 leg's current (at TTOP); vbe_q1_v,
* Q1's Vbe (SA: no DC current flows in R5).
xcore vref sa ttop tbot 0 tunref_core
* the trim network at code 32: RSH 8 units; string 137 units above the tap, 99 below
.subckt u1 a b
xr a b 0 sky130_fd_pr__res_high_po w=1.41 l=0.5
.ends u1
.subckt u2 a b
x1 a m u1
x2 m b u1
.ends u2
.subckt u4 a b
x1 a m u2
x2 m b u2
.ends u4
.subckt u8 a b
x1 a m u4
x2 m b u4
.ends u8
.subckt u16 a b
x1 a m u8
x2 m b u8
.ends u16
.subckt u32 a b
x1 a m u16
x2 m b u16
.ends u32
.subckt u64 a b
x1 a m u32
x2 m b u32
.ends u64
.subckt u128 a b
x1 a m u64
x2 m b u64
.ends u128
* the Q2 leg's current, as it leaves the core at TTOP
vlegb ttop ttopn dc 0
xrsh ttopn tbot u8
* upper part, 137 = 128 + 8 + 1 units, from TTOP down to the tap SB
xs_a ttopn s1 u128
xs_b s1 s2 u8
xs_c s2 sb u1
* lower part, 99 = 64 + 32 + 2 + 1 units, from the tap down to TBOT
xs_f sb s5 u64
xs_g s5 s6 u32
xs_h s6 s7 u2
xs_i s7 tbot u1
* VREF up moves SB up more than SA, so a current 1 mS x (SA - SB) into VI is negative feedback.
gint 0 vi sa sb 1m
cint vi 0 10p
evref vref 0 vi 0 1
.ic v(vi)=1.25
.control
set num_threads=1
save v(vref) v(sa) v(sb) i(evref) i(vlegb)
tran 100n 12u
meas tran vref_v find v(vref) at=12u
meas tran sa_end find v(sa) at=12u
meas tran sb_end find v(sb) at=12u
meas tran iev_end find i(evref) at=12u
meas tran ileg_end find i(vlegb) at=12u
let servo_err_uv = (sa_end - sb_end) * 1e6
let i_core_ua = -iev_end * 1e6
echo "servo_err_uv = $&servo_err_uv"
let i_leg_ua = ileg_end * 1e6
let vbe_q1_v = sa_end
echo "i_core_ua = $&i_core_ua"
echo "i_leg_ua = $&i_leg_ua"
echo "vbe_q1_v = $&vbe_q1_v"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
