* tunref_bias: bias and start-up of TUNREF.
* Bias: a self-biased beta multiplier (nfet pair 1:8 in weak/moderate inversion, res_high_po RB in the
* source of the x8 side, pfet mirror on top) gives I = n*Vt*ln(8)/RB ~ 1 uA PTAT per branch at 27 C.
* It SOURCES ~1 uA into IBN (the OTA's nfet diode) and SINKS ~1 uA from IBP (the output cell's pfet diode).
* Its own start-up: while NB is low a weak pull-up (gate at VREF) holds X high and XS1 injects current from
* PB into NB; once the bias runs, the NB mirror pulls X low; once VREF is up, the pull-up is off too.
* Loop start-up (R2, R4): a comparator compares VREF with VTH = Veb + I*RT (~1.05 V, nearly flat in
* temperature, a small bandgap of its own, ratios of like resistors). While VREF < VTH, KICK is high: a
* pfet pulls VG up so the follower lets go and IBP charges VREF; the timer capacitor is held empty, so NT
* is high. When VREF passes VTH, KICK falls (the kick pfet is off: no current into VG or VREF), a ~50 nA
* PTAT current charges a MOS capacitor, and a Schmitt trigger drops NT ~25 us later; the clock generator
* releases the notch on the next notch edge. The only load on VREF is a comparator gate.
* Supply current: bias 4 uA (2 branches + IBN + IBP); start-up ~0.35 uA (VTH 0.25 + comparator 0.1).
.subckt tunref_bias VREF VG IBN IBP NT VDD VSS
*
* ---- beta multiplier ----
* pfet mirror top: lvt (a pfet_01v8 of L=4 needs Vsg ~1.3 V at ss, -40 C: no headroom at 1.7 V over the nfet
* diode); W/L 2/4, L=4 for output resistance (IBP, IBN change little with VDD)
xp1 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA into the nfet diode
xp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet diode of the mirror, 1 uA
* nfet pair: unit W/L 4/2 (1 uA: moderate inversion), 1 unit diode against 8 units over RB
xn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1x diode
xn2a PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 1
xn2b PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 2
xn2c PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 3
xn2d PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 4
xn2e PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 5
xn2f PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 6
xn2g PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 7
xn2h PB NB RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x8 side, unit 8
* RB: the PTAT-setting resistor, ~72 kOhm as 4 series segments w=1 (wide: low spread of the sheet)
xrb1 RS rb1 VSS sky130_fd_pr__res_high_po w=1 l=60 $ RB segment 1 of 4
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1 l=60 $ RB segment 2 of 4
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1 l=60 $ RB segment 3 of 4
xrb4 rb3 VSS VSS sky130_fd_pr__res_high_po w=1 l=60 $ RB segment 4 of 4
* outputs: copies of the branch units
xp3 IBN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources 1 uA into IBN (OTA diode)
xn3 IBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 1 uA from IBP (output diode)
*
* ---- bias start-up ----
xs1 PB X NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector PB->NB while X is high; L=1 bounds it
xs2 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit: ~1 uA pulls X low once the bias runs
* weak pull-up as two L=10 in series (a single L=20 pfet is outside the ss model's range)
xs3a X VREF xs VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up: <0.5 uA at VREF=0, ~pA at VREF=1.25
xs3b xs VREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the weak pull-up
*
* ---- VTH = Veb + I*RT, ~1.05 V: the start-up threshold ----
xp4 VTH PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.42/4, same L as the mirror so it stays PTAT: ~0.2 uA
xrt1 VTH rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 1 of 8: I*RT ~0.4 V PTAT cancels Veb's slope
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 2 of 8
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 3 of 8
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 4 of 8
xrt5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 5 of 8
xrt6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 6 of 8
xrt7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 7 of 8
xrt8 rt7 EQ VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ RT segment 8 of 8
xq1 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40 $ the kit's pnp as a diode: Veb ~0.64 V at 0.25 uA, 27 C
*
* ---- comparator: VREF against VTH ----
xc1 CA VREF CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: inputs near 1 V with 0.1 uA tail; only its gate touches VREF
xc2 CO VTH CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xc1
xc3 CT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail ~0.1 uA from the bias (W/L 1/20 of a unit)
xc4 CA CA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror load diode
xc5 CO CA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror load: CO high when VREF > VTH
* gain stage to rail levels: KK high while VREF < VTH, and also while the bias is dead (CO at 0)
xg1 KK CO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while CO is low
xg2 KK NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~0.1 uA pull-down; no current once KK is low
xg3 KB KK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter: KICKB for the kick pfet; L=0.5 limits crowbar
xg4 KB KK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter: KICKB
*
* ---- kick: pulls VG up while KICK ----
xk1 VG KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~30 uA: beats the OTA (a few uA); off (Vgs=0) it leaks pA into VG
*
* ---- NT timer: ~50 nA PTAT into a MOS capacitor, held empty while KICK ----
xt1 TC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~50 nA PTAT (lvt like the mirror): sets NT's 20..40 us hold with the cap
xt2 TC KK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the cap while KICK is high
xt3 VSS TC VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ MOS capacitor ~1.5 pF (gate area)
* Schmitt trigger on TC: SQ high while TC is low; L=0.5 stacks limit the crowbar of the slow ramp
xsp1 sa TC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Schmitt pull-up
xsp2 SQ TC sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Schmitt pull-up
xsn2 SQ TC sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Schmitt pull-down
xsn1 sb TC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Schmitt pull-down
xsn3 VDD SQ sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis feedback: raises the rising threshold
xsp3 VSS SQ sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis feedback: lowers the falling threshold
* NT buffer: two inverters
xb1 SQB SQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter
xb2 SQB SQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter
xb3 NT SQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives NT into the clock generator
xb4 NT SQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives NT
* ---- estimated wire loads (schematic only; a drawn cell carries its extracted wiring instead) ----
* 50 fF on each port net: the drawn OTA's extracted port nets read 46 to 115 fF and the drawn core's 12 to 17 fF
* inside the cell alone, plus about 300 um of wire to the next cell at ~0.1 fF/um (narrow met1 over field).
* 20 fF on each net inside the cell: the drawn core's internal nets read 18 to 48 fF (median 24 fF). Extracted
* figures from `signoff extract signoff/tunref_core.toml tunref_core` and `... tunref_ota.toml tunref_ota`.
cw_vref VREF VSS 50f $ port net: its share of the wiring to the next cell
cw_vg VG VSS 50f $ port net: its share of the wiring to the next cell
cw_ibn IBN VSS 50f $ port net: its share of the wiring to the next cell
cw_ibp IBP VSS 50f $ port net: its share of the wiring to the next cell
cw_nt NT VSS 50f $ port net: its share of the wiring to the next cell
cw_vdd VDD VSS 50f $ supply wiring
cw_nb NB VSS 20f
cw_pb PB VSS 20f
cw_rs RS VSS 20f
cw_rb1 rb1 VSS 20f
cw_rb2 rb2 VSS 20f
cw_rb3 rb3 VSS 20f
cw_x X VSS 20f
cw_xs xs VSS 20f
cw_vth VTH VSS 20f
cw_rt1 rt1 VSS 20f
cw_rt2 rt2 VSS 20f
cw_rt3 rt3 VSS 20f
cw_rt4 rt4 VSS 20f
cw_rt5 rt5 VSS 20f
cw_rt6 rt6 VSS 20f
cw_rt7 rt7 VSS 20f
cw_eq EQ VSS 20f
cw_ca CA VSS 20f
cw_ct CT VSS 20f
cw_co CO VSS 20f
cw_kk KK VSS 20f
cw_kb KB VSS 20f
cw_tc TC VSS 20f
cw_sa sa VSS 20f
cw_sq SQ VSS 20f
cw_sb sb VSS 20f
cw_sqb SQB VSS 20f
.ends tunref_bias
