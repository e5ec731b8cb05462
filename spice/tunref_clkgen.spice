* tunref_clkgen: clock generator of TUNREF. Static CMOS, transistor level, no reset.
* CLK (200 kHz) rising toggles the chop state C (divide by two: 100 kHz chopping). CLK falling with C high
* toggles the notch state N (one swap a chopping period, each window exactly one full period).
* PH1/PH2 (straight/crossed chopper) come from C, NA/NB (notch) from N, each pair through a cross-coupled
* NOR non-overlap circuit with ~20 ns dead time; PH1B PH2B NAB NBB are the complements.
* NT (asynchronous, from the start-up) sets the state T at once, and T forces NA = NB = 1 (all notch
* switches closed). T is cleared only at a notch edge (CLK falling with C high) after NT has fallen, so the
* ping-pong resumes with a whole window. NT does not stop the chopper.
* C and N are static master-slave flip-flops that toggle from any state, so no reset is needed. T and H are
* charge nodes, refreshed every window, with no second stable state for a time step to settle in.
* Sizes: minimum (W 0.42, L 0.15) except the output drivers, the delays (two-phase gap ~5 ns, dead time
* ~20 ns) and the weak latch keepers, to keep the switched capacitance and crowbar small: 0.12 uA at tt
* unloaded, 0.17 uA with 320 fF of switch gates; 1.5 uA at ff, 125 C is subthreshold leakage.
* Simulate at ngspice's default truncation-error tolerance (7) with Gear integration. At 20, a latch settled in
* its other state within one time step at a CLK edge in about one run of twelve (C missed a toggle, T or H set
* for a window): a numeric flip, not a race (design notes, "Numeric latch flips with the real clock source").
* Missing clock (design review R3, R20, R24): a detector times CLK's halves and, when CLK has made no edge for
* t_d, sets the state H. Its HOLD opens the notch's sharing switches and clamps the OTA's output, with the
* integrating Cs, to VCL, the notch's buffered copy of VG: Ch holds VG and VREF, and the window that was running
* is discarded, with the stopped chop state that it integrated before the hold. H clears only at a notch edge after
* CLK is back, so the loop restarts on a whole window and never runs unchopped. The divider keeps its state.
* t_d is sized against CLK's accepted range, 180 to 220 kHz at 40 to 60% duty (longest half 3.33 us), at
* 1.3 x 3.33 = 4.34 us or more at every corner and crossing (the clkdet bench, design notes, "The missing-clock
* hold against CLK's range"). The hold is the review's second choice; the local oscillator stays pending.
.subckt tunref_clkgen CLK NT PH1 PH1B PH2 PH2B NA NAB NB NBB HOLD HOLDB VDD VSS
* clock buffer and two-phase non-overlapping clock: f1 high while CLK low, f2 high while CLK high,
* with a ~5 ns gap between them (slow f1d/f2d) (skew-proof master-slave flip-flops)
xmp1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3: limits crowbar while the bench's input edge is slow
xmn1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3: limits crowbar while the bench's input edge is slow
xmp2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives two NOR inputs
xmn2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives two NOR inputs
xmp3 gf1_x ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f1 = not CLK and not f2 (delayed)
xmp4 f1 f2d gf1_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f1 = not CLK and not f2 (delayed)
xmn3 f1 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f1 = not CLK and not f2 (delayed)
xmn4 f1 f2d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f1 = not CLK and not f2 (delayed)
xmp5 gf2_x ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f2 = CLK and not f1 (delayed)
xmp6 f2 f1d gf2_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f2 = CLK and not f1 (delayed)
xmn5 f2 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f2 = CLK and not f1 (delayed)
xmn6 f2 f1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: f2 = CLK and not f1 (delayed)
xmp7 f1b f1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W 0.84/0.42: drives 6 TG gates (~10 fF)
xmn7 f1b f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.84/0.42: drives 6 TG gates (~10 fF)
xmp8 f1d f1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow, with its cap sets a ~5 ns gap before f2 may rise
xmn8 f1d f1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow, with its cap sets a ~5 ns gap before f2 may rise
xmn9 VSS f1d VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 MOS cap: ~5 ns gap, so the master is shut and held before the slave opens
xmp9 f2b f2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W 0.84/0.42: drives 6 TG gates (~10 fF)
xmn10 f2b f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.84/0.42: drives 6 TG gates (~10 fF)
xmp10 f2d f2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow, with its cap sets a ~5 ns gap before f1 may rise
xmn11 f2d f2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow, with its cap sets a ~5 ns gap before f1 may rise
xmn12 VSS f2d VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 MOS cap: ~5 ns gap, as f1d
* NT complement for the set gates
xmp11 ntb NT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn13 ntb NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
* FF C: toggles on CLK rising (master open in f1, CLK low; slave in f2)
* fc: master latch (transparent while f1 high)
xmn14 cq_b f1 fc_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp12 cq_b f1b fc_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp13 fc_mb fc_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, latch forward inverter
xmn15 fc_mb fc_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, latch forward inverter
xmp14 fc_mf fc_mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn16 fc_mf fc_mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn17 fc_mf f1b fc_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp15 fc_mf f1 fc_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
* fc: slave latch (transparent while f2 high)
xmn18 fc_mb f2 fc_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp16 fc_mb f2b fc_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp17 cq fc_s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, slave forward inverter
xmn19 cq fc_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, slave forward inverter
xmp18 fc_sf cq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn20 fc_sf cq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn21 fc_sf f2b fc_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp19 fc_sf f2 fc_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp20 cq_b cq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
xmn22 cq_b cq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
* FF N (master in f2, slave in f1): on CLK falling, D = C ? not N : N (toggle only when C is high)
xmn23 nq_b cq nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: next-state select by C
xmp21 nq_b cq_b nd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: next-state select by C
xmn24 nq cq_b nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: next-state select by C
xmp22 nq cq nd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: next-state select by C
* fn: master latch (transparent while f2 high)
xmn25 nd f2 fn_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp23 nd f2b fn_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp24 fn_mb fn_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, latch forward inverter
xmn26 fn_mb fn_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, latch forward inverter
xmp25 fn_mf fn_mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn27 fn_mf fn_mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn28 fn_mf f2b fn_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp26 fn_mf f2 fn_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
* fn: slave latch (transparent while f1 high)
xmn29 fn_mb f1 fn_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp27 fn_mb f1b fn_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp28 nq fn_s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, slave forward inverter
xmn30 nq fn_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, slave forward inverter
xmp29 fn_sf nq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn31 fn_sf nq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn32 fn_sf f1b fn_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp30 fn_sf f1 fn_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp31 nq_b nq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
xmn33 nq_b nq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
* T as charge on tq, no feedback and so one solution only: pulled up while NT is high, pulled down in the
* first half of the window (CLK low, C high) that follows a CLK-high half with NT low, so T clears at a notch edge
* and the ping-pong resumes on a whole window. tk holds not NT from the CLK-high half as charge.
* Leak: tq ~37 fF, under 0.2 nA at ff 125 C (scratch deck, one operating point), at most ~12 us high afloat: < 0.07 V
xmp_tk1 tk_x NT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter: tk = not NT while CLK is high
xmp_tk2 tk f2b tk_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: off leak 0.013 nA at ff 125 C (0.04 uA at L=0.15) keeps a low tk through CLK's low half
xmn_tk2 tk f2 tk_y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter
xmn_tk1 tk_y NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter
xmp_ts tq ntb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set; L=1 for its off leak (0.013 nA at ff 125 C), still charges the node in tens of ns
xmn_tc1 tq f1 t_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: CLK low
xmn_tc2 t_s1 cq t_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: C high (first half of a window)
xmn_tc3 t_s2 tk t_s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: NT low before the notch edge
xmn_tc4 t_s3 ntb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: NT still low, never against the set pfet
xmn_tcap VSS tq VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 MOS cap ~33 fF: holds the state as charge (leak argument above)
* chopper non-overlap: p1 high with C (PH1, straight), p2 high with not C (PH2, crossed)
xmp45 gp1_x cq_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp46 p1 pd2 gp1_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn47 p1 cq_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn48 p1 pd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp47 gp2_x cq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp48 p2 pd1 gp2_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn49 p2 cq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn50 p2 pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp49 dp1_c p1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=4: ~4 uA charges the cap in ~20 ns (dead time)
xmn51 dp1_c p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release: the falling side is not the dead time
xmn52 VSS dp1_c VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 MOS cap ~100 fF: sets the ~20 ns dead time with the L=4 pull-up
xmp50 pd1 dp1_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmn53 pd1 dp1_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmp51 dp2_c p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=4: ~4 uA charges the cap in ~20 ns (dead time)
xmn54 dp2_c p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release: the falling side is not the dead time
xmn55 VSS dp2_c VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 MOS cap ~100 fF: sets the ~20 ns dead time with the L=4 pull-up
xmp52 pd2 dp2_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmn56 pd2 dp2_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
* chopper outputs: PH = two inverters, PHB = three inverters (complement, sized to drive ~50 fF of switch gates)
xmp53 p1i p1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W 0.84/0.42 first stage of the output driver
xmn57 p1i p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.84/0.42 first stage of the output driver
xmp54 PH1 p1i VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: drives the chopper switch gates in ~1 ns
xmn58 PH1 p1i VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: drives the chopper switch gates in ~1 ns
xmp55 p1j p1i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn59 p1j p1i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmp56 PH1B p1j VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: as PH1
xmn60 PH1B p1j VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: as PH1
xmp57 p2i p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W 0.84/0.42 first stage of the output driver
xmn61 p2i p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.84/0.42 first stage of the output driver
xmp58 PH2 p2i VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: drives the chopper switch gates in ~1 ns
xmn62 PH2 p2i VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: drives the chopper switch gates in ~1 ns
xmp59 p2j p2i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmn63 p2j p2i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xmp60 PH2B p2j VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: as PH2
xmn64 PH2B p2j VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: as PH2
* notch non-overlap: a1 high with N, b1 high with not N
xmp61 ga1_x nq_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp62 a1 bd1 ga1_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn65 a1 nq_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn66 a1 bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp63 gb1_x nq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp64 b1 ad1 gb1_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn67 b1 nq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn68 b1 ad1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp65 da1_c a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=4: ~4 uA charges the cap in ~20 ns (dead time)
xmn69 da1_c a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release: the falling side is not the dead time
xmn70 VSS da1_c VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 MOS cap ~100 fF: sets the ~20 ns dead time with the L=4 pull-up
xmp66 ad1 da1_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmn71 ad1 da1_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmp67 db1_c b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=4: ~4 uA charges the cap in ~20 ns (dead time)
xmn72 db1_c b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release: the falling side is not the dead time
xmn73 VSS db1_c VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 MOS cap ~100 fF: sets the ~20 ns dead time with the L=4 pull-up
xmp68 bd1 db1_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
xmn74 bd1 db1_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 limits crowbar on the slow cap edge
* notch outputs with the T override: nab0 = NOR(a1, T), NA = not nab0; likewise NB
xmp69 gna_x a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp70 nab0 tq gna_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn75 nab0 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn76 nab0 tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp71 NA nab0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: drives the notch switch gates
xmn77 NA nab0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: drives the notch switch gates
xmp72 NAB NA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: complement of NA, one stage later
xmn78 NAB NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: complement of NA, one stage later
xmp73 gnb_x b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp74 nbb0 tq gnb_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn79 nbb0 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn80 nbb0 tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp75 NB nbb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: as NA
xmn81 NB nbb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: as NA
xmp76 NBB NB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: complement of NB, one stage later
xmn82 NBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: complement of NB, one stage later
* ---- missing-clock detector
* Ramp A (time since CLK fell) is held at VDD while CLK is high, ramp B (time since CLK rose) while CLK is low;
* each discharges through R_r into C, an lvt nfet's gate (inverted over the whole VDD..VDD/2 swing), and is
* compared with VTH = VDD/2 from two equal resistors: t_d = R_r C ln 2 plus the comparator's delay, ratiometric
* to VDD and free of the MOS thresholds. res_high_po and the gate oxide do not track, so t_d spreads 1.57:1
* over the corners and crossings: R_r and C are sized for the least, at ss, -40 C, res and cap low.

xr_d1 VDD m_vth VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ divider top, ~2.9 MOhm: equal to xr_d2, so VTH = VDD/2 by ratio only
xr_d2 m_vth VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ divider bottom, equal to xr_d1
xmp_ra m_ra ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp A: held at VDD while CLK is high (ckb low), discharges from CLK's fall; min: ~45 ns to recharge 2.3 pF
xr_ra m_ra VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3600 $ ramp resistor R_r ~3.5 MOhm: t_d 4.57 us at the least, 5.67 us at tt
xc_ra VSS m_ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=17 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ C ~2.3 pF as an lvt nfet gate (inverted from 0.4 V: over the whole ramp), chosen over MIM, which moves +-12% over the corners (design notes, second attempt)
xmp_rb m_rb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp B: held at VDD while CLK is low (ck low), discharges from CLK's rise; min: ~45 ns to recharge 2.3 pF
xr_rb m_rb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3600 $ ramp resistor R_r, as ramp A's
xc_rb VSS m_rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=17 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ C ~2.3 pF as an lvt nfet gate (inverted from 0.4 V: over the whole ramp), chosen over MIM, which moves +-12% over the corners (design notes, second attempt)
* comparator: lvt pfet pair (both ramps on one side, in parallel: the held ramp sits at VDD, off), nfet mirror;
* m_o high (~the tail node) while both ramps are above VTH, low once one is below; tail ~0.4 uA from a diode on a resistor
xmp_bd m_pb m_pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail bias diode, L=2 as the tail
xr_bd m_pb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3500 $ ~3.4 MOhm: ~0.4 uA (its spread moves only the comparator's speed)
xmp_t m_ts m_pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail ~0.4 uA: the output slews ~1 V in ~20 ns
xmp_ia m_d m_ra m_ts VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp A input, W/L 1/1: a few mV of offset by hand estimate, tens of ns of t_d
xmp_ib m_d m_rb m_ts VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp B input, as ramp A's
xmp_iv m_o m_vth m_ts VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VTH input, as the ramps'
xmn_md m_d m_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode, L=2 for matching
xmn_mo m_o m_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror output: pulls m_o low once a ramp is below VTH
xmp_o1 m_ox m_o VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5: m_o's ~1.3 V high still reads high
xmp_o3 hr NT m_ox VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: hr = not m_o and not NT
xmn_o1 hr m_o VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: hr = not m_o and not NT
xmn_o3 hr NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NOR: no timeout during start-up
xmp_o4 hrb hr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the set gate
xmn_o4 hrb hr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the set gate
* H as charge on hq, no feedback and so one solution only: pulled up while hr says CLK is missing, pulled
* down in the first half of the window that follows a CLK-high half with hr low (a notch edge after CLK is back),
* or while NT is high (no hold in start-up). hk holds not hr from the CLK-high half.
* Leak: hq ~37 fF, under 0.3 nA at ff 125 C (scratch deck, one operating point), at most ~12 us high afloat: < 0.1 V;
* low it floats at most a window and t_d, and its nfets' leak holds it low
xmp_hk1 hk_x hr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter: hk = not hr while CLK is high
xmp_hk2 hk f2b hk_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: off leak 0.013 nA at ff 125 C (0.04 uA at L=0.15) keeps a low hk through CLK's low half
xmn_hk2 hk f2 hk_y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter
xmn_hk1 hk_y hr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clocked inverter
xmp_hs hq hrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set; L=1 for its off leak (0.013 nA at ff 125 C), still charges the node in tens of ns
xmn_hc1 hq f1 h_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: CLK low
xmn_hc2 h_s1 cq h_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: C high (first half of a window)
xmn_hc3 h_s2 hk h_s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: hr low before the notch edge
xmn_hc4 h_s3 hrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min clear stack: hr still low, never against the set pfet
xmn_hn hq NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear while NT is high; L=1 for its off leak (0.03 nA at ff 125 C, 1.9 V)
xmn_hcap VSS hq VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 MOS cap ~33 fF: holds the state as charge (leak argument above)
* HOLD and HOLDB: the notch's gates and the HOLD pin; low through start-up
xmp_o5 HOLDB hq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NAND: HOLDB = not (H and not NT)
xmp_o6 HOLDB ntb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NAND: H's power-up state is not seen during start-up
xmn_o5 HOLDB hq ho_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NAND
xmn_o6 ho_x ntb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min NAND
xmp_o2 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W 0.84/0.42: five notch gates and the pin
xmn_o2 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.84/0.42: five notch gates and the pin
* estimated wire loads: 0.23 fF/um, the drawn OTA's OUT net (84 fF along its 360 um row, `signoff extract
* signoff/tunref_ota.toml tunref_ota`); ~10 um a local net (2 fF), ~20 um the clock and state nets that reach
* every flip-flop (5 fF), ~90 um to the chopper, the OTA and the notch (20 fF), ~45 um to CLK, NT and HOLD (10 fF)
cw_a1 a1 VSS 2f
cw_ad1 ad1 VSS 2f
cw_b1 b1 VSS 2f
cw_bd1 bd1 VSS 2f
cw_ck ck VSS 5f
cw_ckb ckb VSS 5f
cw_cq cq VSS 5f
cw_cq_b cq_b VSS 5f
cw_da1_c da1_c VSS 2f
cw_db1_c db1_c VSS 2f
cw_dp1_c dp1_c VSS 2f
cw_dp2_c dp2_c VSS 2f
cw_f1 f1 VSS 5f
cw_f1b f1b VSS 5f
cw_f1d f1d VSS 2f
cw_f2 f2 VSS 5f
cw_f2b f2b VSS 5f
cw_f2d f2d VSS 2f
cw_fc_m fc_m VSS 2f
cw_fc_mb fc_mb VSS 2f
cw_fc_mf fc_mf VSS 2f
cw_fc_s fc_s VSS 2f
cw_fc_sf fc_sf VSS 2f
cw_fn_m fn_m VSS 2f
cw_fn_mb fn_mb VSS 2f
cw_fn_mf fn_mf VSS 2f
cw_fn_s fn_s VSS 2f
cw_fn_sf fn_sf VSS 2f
cw_ga1_x ga1_x VSS 2f
cw_gb1_x gb1_x VSS 2f
cw_gf1_x gf1_x VSS 2f
cw_gf2_x gf2_x VSS 2f
cw_gna_x gna_x VSS 2f
cw_gnb_x gnb_x VSS 2f
cw_gp1_x gp1_x VSS 2f
cw_gp2_x gp2_x VSS 2f
cw_ho_x ho_x VSS 2f
cw_hq hq VSS 2f
cw_hk hk VSS 2f
cw_hk_x hk_x VSS 2f
cw_hk_y hk_y VSS 2f
cw_h_s1 h_s1 VSS 2f
cw_h_s2 h_s2 VSS 2f
cw_h_s3 h_s3 VSS 2f
cw_hr hr VSS 2f
cw_hrb hrb VSS 2f
cw_m_d m_d VSS 2f
cw_m_o m_o VSS 2f
cw_m_ox m_ox VSS 2f
cw_m_pb m_pb VSS 2f
cw_m_ra m_ra VSS 2f
cw_m_rb m_rb VSS 2f
cw_m_ts m_ts VSS 2f
cw_m_vth m_vth VSS 2f
cw_nab0 nab0 VSS 2f
cw_nbb0 nbb0 VSS 2f
cw_nd nd VSS 2f
cw_nq nq VSS 2f
cw_nq_b nq_b VSS 2f
cw_ntb ntb VSS 2f
cw_p1 p1 VSS 2f
cw_p1i p1i VSS 2f
cw_p1j p1j VSS 2f
cw_p2 p2 VSS 2f
cw_p2i p2i VSS 2f
cw_p2j p2j VSS 2f
cw_pd1 pd1 VSS 2f
cw_pd2 pd2 VSS 2f
cw_tq tq VSS 2f
cw_tk tk VSS 2f
cw_tk_x tk_x VSS 2f
cw_tk_y tk_y VSS 2f
cw_t_s1 t_s1 VSS 2f
cw_t_s2 t_s2 VSS 2f
cw_t_s3 t_s3 VSS 2f
cw_clk CLK VSS 10f
cw_nt NT VSS 10f
cw_ph1 PH1 VSS 20f
cw_ph1b PH1B VSS 20f
cw_ph2 PH2 VSS 20f
cw_ph2b PH2B VSS 20f
cw_na NA VSS 20f
cw_nab NAB VSS 20f
cw_nb NB VSS 20f
cw_nbb NBB VSS 20f
cw_hold HOLD VSS 10f
cw_holdb HOLDB VSS 10f
.ends tunref_clkgen
