* tunref_out: output stage of TUNREF.
* A pfet_01v8_lvt source follower (body tied to its source, VREF) takes VREF from the loop node VG:
* VREF = VG + Vsg. A PMOS current source from VDD, mirroring the pfet diode at IBP 13:1, feeds VREF
* with IBP ~13 uA at 27 C (core legs 6 + R4 2.5 + follower ~4.5). One unit above the 12 uA budget: R4's share
* of the core draw is not PTAT, so the follower's current is smallest at ss, -40 C (1.8 uA with 12 units, an
* early estimate, against the 1.5 uA floor). The follower sinks what the core does not take; with the current
* design it carries 5.85 uA at tt, 3.52 uA at ss_cold and 9.76 uA at ff_hot, and that is also the largest DC
* load VREF can source within 0.1% (bench load, design review R18: 5.867 / 3.536 / 9.749 uA; the follower's
* currents from a scratch copy of that deck with an ammeter in its drain). The bias cell sinks ~1 uA PTAT from IBP, so the follower current stays PTAT-like with the core's draw.
* No cascode: at VDD 1.7 V the source has only 0.45 V above VREF 1.25 V; the loop gain takes care of
* its finite output resistance (long L).
* Mirror units are separate instances so each draws its own mismatch.
.subckt tunref_out VG VREF IBP VDD VSS
* follower: lvt so that VG stays in the OTA output range at ss, -40 C (R6); W=14 puts it near weak
* inversion (gm ~100 uS at 3.5 uA: pole with 10 pF near 1.6 MHz, gain ~0.9); L=1 for low 1/f and leakage.
* W=14 rather than 8 (R14): VG = VREF - Vsg rises at every corner, more at 125 C than at -40 C, towards the
* middle of the OTA's range at ss, -40 C (VG 0.517 V at 1.9 V, 77 mV above its bottom: `signoff sim
* signoff/tunref.toml vgwin --corner ss_cold --at vdd=1.9`), while it stays inside it at ff, 125 C (0.873 V)
xmf VSS VG VREF VREF sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ W/L 14/1, two fingers: Vsg 0.37..0.73 V over corners (vgwin bench)
* mirror diode, 1 uA from the bias cell; lvt and W/L 2/4: Vsg ~0.7 V, Vsd(sat) ~0.15 V for 0.45 V headroom at 1.7 V
xmd IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit 2/4: moderate inversion, L=4 for ro
* thirteen output units, same size as the diode: 13 uA into VREF at 27 C
xm1 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 1 of 13 (1 uA each at 27 C)
xm2 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 13
xm3 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of 13
xm4 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of 13
xm5 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of 13
xm6 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of 13
xm7 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 7 of 13
xm8 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 8 of 13
xm9 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 9 of 13
xm10 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 of 13
xm11 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 11 of 13
xm12 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 12 of 13
xm13 VREF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 13 of 13: one unit above the 12 uA budget for the follower's current at ss, -40 C (3.52 uA, above)
* ---- estimated wire loads (schematic only; a drawn cell carries its extracted wiring instead) ----
* 50 fF on each port net: the drawn OTA's extracted port nets read 46 to 115 fF and the drawn core's 12 to 17 fF
* inside the cell alone, plus about 300 um of wire to the next cell at ~0.1 fF/um (narrow met1 over field).
* 20 fF on each net inside the cell: the drawn core's internal nets read 18 to 48 fF (median 24 fF). Extracted
* figures from `signoff extract signoff/tunref_core.toml tunref_core` and `... tunref_ota.toml tunref_ota`.
cw_vg VG VSS 50f $ port net: its share of the wiring to the next cell
cw_vref VREF VSS 50f $ port net: its share of the wiring to the next cell
cw_ibp IBP VSS 50f $ port net: its share of the wiring to the next cell
cw_vdd VDD VSS 50f $ supply wiring
.ends tunref_out
