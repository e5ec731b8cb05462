* tunref_notch: the ping-pong switched-capacitor notch of TUNREF's loop (reference, Section III).
* IN is the OTA's chopped output current (OTO); OUT is VG, the follower's gate.
*   NA high: Cs1 joined to IN (integrates the OTA current over one whole chopping period, 10 us),
*            Cs2 joined to OUT (shares its charge with the hold capacitor Ch);
*   NB high: the reverse.  NA and NB both high (NT, start-up): all four switches closed, continuous loop.
*   HOLD high (CLK missing, the clock generator's hold): NA = NB = 0, every switch open; Ch holds VG, and IN is
*   clamped to VCL near VG so that the OTA's output does not run to a rail (its charge and its recovery would
*   land on the window's Cs when CLK returns).
* Each Cs integrates exactly one chopping period, so the chopped offset current (a 100 kHz square wave) adds
* nothing to its charge: the notch nulls the ripple at f_chop and its harmonics. Ch gives the loop a single
* state (R1). Sampled roots (tunref/zloop.py, loop bench): with G T the OTA's charge per period, both roots of
* (Cs+Ch) z^2 - (Ch - G T) z - Cs lie in the unit circle; with G = 0 the second is -Cs/(Cs+Ch) = -0.17.
* Sized for speed (R15): Cs 3, Ch 15 pF (from 4 and 17.5) raise the gain per period G T/(Cs+Ch) by 19%; the
* slowest root over both supplies and chopper states goes from 0.62 to 0.55 (ss_cold) and the fastest stays
* within -0.55 (ff_hot) (`signoff sim signoff/tunref.toml loop --corner C --at vdd=1.7,1.9`). It cannot go to
* 0.3 at every corner: G spreads 1.8:1 over the corners and supplies (gm, MIM and the follower), and a slow root of 0.3 at
* the lowest G with |root| <= 0.6 at the highest needs Cs/(Cs+Ch) <= 0.05 and G T/Cs about 15, which would swing
* OTO by ~1 V per 10 mV of chopped offset (swing = gm Vos T/(2 Cs)), far outside the OTA's output range.
* Ch holds VG through every swap and its ~20 ns dead time (R11): ~1 fC of switch charge moves VG by ~60 uV,
* the same at every swap. MIM bottom plates (c1) to VSS; one instance each for simulation speed (mismatch irrelevant here).
* MIM total 2 x 1500 + 7500 = 10,500 um^2 (budget 30,000).
.subckt tunref_notch IN OUT NA NAB NB NBB HOLD HOLDB VDD VSS
*--- capacitors ------------------------------------------------------------------------------------------------
xcs1 C1  VSS sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 $ Cs1 3 pF: with Ch sets f_u ~11 kHz (gain ~0.8 a period at tt)
xcs2 C2  VSS sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 $ Cs2 3 pF, equal to Cs1
xch  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ Ch 15 pF: second root -Cs/(Cs+Ch) = -0.17 at G = 0, holds VG in swaps
*--- switches: minimum lvt transmission gates (IN and OUT at 0.35..1.2 V and 0.5..0.8 V; at mid-rail, 1.7 V,
*    -40 C, standard-Vt pfets do not conduct). Tens of kOhm at worst: charge sharing Cs -> Ch settles with
*    tau = R Cs Ch/(Cs+Ch) < 0.5 us of the 10 us window. Switch charge ~1 fC -> ~30 uV on Ch, the same every swap.
* Cs1 to IN when NA
xn1a IN  NA  C1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp1a IN  NAB C1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* Cs2 to OUT when NA
xn2b OUT NA  C2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp2b OUT NAB C2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* Cs2 to IN when NB
xn2a IN  NB  C2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp2a IN  NBB C2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* Cs1 to OUT when NB
xn1b OUT NB  C1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp1b OUT NBB C1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* hold clamp (missing clock, design review R20): while HOLD is high every switch above is open, and the OTA's
* output would run to a rail and dump its node's charge, and its recovery, into the window's Cs when CLK returns.
* So HOLD ties IN to VCL, a divider switched on only during the hold (~0.72 V at 1.8 V, near VG; ~1.4 uA and ~0.4 MOhm
* only while HOLD is high).
xpcl vcl_t HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: divider on only while HOLD is high (HOLDB low)
xrcl1 vcl_t VCL VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ divider top ~0.8 MOhm
xrcl2 VCL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=530 $ divider bottom ~0.53 MOhm: VCL ~0.72 V at 1.8 V, near VG and the held Cs (0.69 to 0.72 V at tt)
xncl IN  HOLD  VCL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp switch, as the notch's: min lvt TG
xpcl2 IN HOLDB VCL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp switch, pfet half
.ends tunref_notch
