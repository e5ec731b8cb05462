* tunref_notch: the ping-pong switched-capacitor notch of TUNREF's loop (reference, Section III).
* IN is the OTA's chopped output current (OTO); OUT is VG, the follower's gate.
*   NA high: Cs1 joined to IN (integrates the OTA current over one whole chopping period, 10 us),
*            Cs2 joined to OUT (shares its charge with the hold capacitor Ch);
*   NB high: the reverse.  NA and NB both high (NT, start-up): all four switches closed, continuous loop.
*   HOLD high (CLK missing, the clock generator's hold): the OUT-side switches open, so Ch holds VG; the
*            integrating Cs stays on IN, and both are clamped to VCL, a unity-gain copy of OUT.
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
* Cs2 to OUT when NA and not HOLD
xn2b OUT ga  C2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp2b OUT gab C2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* Cs2 to IN when NB
xn2a IN  NB  C2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp2a IN  NBB C2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
* Cs1 to OUT when NB and not HOLD
xn1b OUT gb  C1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
xp1b OUT gbb C1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: least charge
*--- OUT-side gates: HOLD opens the sharing switches and leaves the integrating one closed
xpga1 ga_x NAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: ga = NA and not HOLD
xpga2 ga HOLD ga_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: ga = NA and not HOLD
xnga1 ga NAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: ga = NA and not HOLD
xnga2 ga HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: ga = NA and not HOLD
xpgab gab ga VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, pfet gate of the TG
xngab gab ga VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, pfet gate of the TG
xpgb1 gb_x NBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: gb = NB and not HOLD
xpgb2 gb HOLD gb_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: gb = NB and not HOLD
xngb1 gb NBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: gb = NB and not HOLD
xngb2 gb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: gb = NB and not HOLD
xpgbb gbb gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, pfet gate of the TG
xngbb gbb gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, pfet gate of the TG
*--- hold clamp: IN and the integrating Cs to VCL, a copy of OUT
* The window that was running is discarded: its Cs is reset to VCL = VG and shares only that with Ch at the
* notch edge after CLK returns (the clock generator holds HOLD until then), so the stopped chop state that it
* integrated before the hold never reaches VG.
xncl IN  HOLD  VCL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp switch, as the notch's: min lvt TG
xpcl2 IN HOLDB VCL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp switch, pfet half
*--- VCL: unity-gain buffer of OUT (lvt pfet pair, nfet mirror), always on
xpbd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias diode, L=2 as the tail
xrbd vbp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3500 $ ~3.4 MOhm: ~0.4 uA
xpbt vts vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tail 3x the diode, ~1.2 uA: 1/gm ~60 kOhm against the OTA's held current
xpbi vbd OUT vts VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input on Ch's node, W/L 2/1: a few mV of offset
xpbo VCL VCL vts VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback input, as the other
xnbd vbd vbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, L=2 for matching
xnbo VCL vbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
* estimated wire loads: 0.23 fF/um, the drawn OTA's OUT net (84 fF along its 360 um row, `signoff extract
* signoff/tunref_ota.toml tunref_ota`); ~40 um to each capacitor's top plate (10 fF), ~10 um a local net (2 fF),
* ~90 um to the OTA and to the follower (20 fF); the routes from the clock generator are counted there
cw_c1 C1 VSS 10f
cw_c2 C2 VSS 10f
cw_vcl VCL VSS 2f
cw_ga ga VSS 2f
cw_ga_x ga_x VSS 2f
cw_gab gab VSS 2f
cw_gb gb VSS 2f
cw_gb_x gb_x VSS 2f
cw_gbb gbb VSS 2f
cw_vbd vbd VSS 2f
cw_vbp vbp VSS 2f
cw_vts vts VSS 2f
cw_in IN VSS 20f
cw_out OUT VSS 20f
.ends tunref_notch
