* tunref_clkgen: clock generator of TUNREF. Static CMOS, transistor level, no reset.
* CLK (200 kHz) rising toggles the chop state C (divide by two: 100 kHz chopping). CLK falling with C high
* toggles the notch state N (one swap a chopping period, each window exactly one full period).
* PH1/PH2 (straight/crossed chopper) come from C, NA/NB (notch) from N, each pair through a cross-coupled
* NOR non-overlap circuit with ~20 ns dead time; PH1B PH2B NAB NBB are the complements.
* NT (asynchronous, from the start-up) sets the flip-flop T at once, and T forces NA = NB = 1 (all notch
* switches closed). T is cleared only at a notch edge (CLK falling with C high) after NT has fallen, so the
* ping-pong resumes with a whole window. NT does not stop the chopper.
* Every flip-flop is a static master-slave with feedback and toggles from any state, so no reset is needed.
* Sizes: minimum (W 0.42, L 0.15) except the output drivers, the delays (two-phase gap ~5 ns, dead time
* ~20 ns) and the weak latch keepers, to keep the switched capacitance and crowbar small: 0.12 uA at tt
* unloaded, 0.17 uA with 320 fF of switch gates; 1.5 uA at ff, 125 C is subthreshold leakage.
* Benches: CLK with 0.2 ns edges and Gear integration. With 2 ns edges, in some mismatch samples the first
* time step inside a CLK edge (~0.7 ns) let ngspice settle a latch in its other state (nodes behind off gates
* jumped in that one step), and C missed a toggle (design notes, "A latch flipped numerically").
* Missing clock (design review R3, R20): a detector times CLK's halves and, when CLK has made no edge for t_d,
* raises HOLD, which opens every notch switch (NA = NB = 0) and, in the notch, clamps the OTA's output near VG;
* Ch holds VG and VREF, the window that was running keeps its charge, and the divider keeps its state, so when CLK
* returns the same window goes on where it stopped. The loop never runs unchopped. HOLD is a level, no latch: it
* falls 22 to 43 ns after CLK's first edge back (the noclk bench's back_us, CI run of commit db6e87d). t_d, from CLK's last edge to HOLD (the `noclk` bench's hold_us,
* benches/noclk.sp, `signoff sim signoff/tunref.toml noclk --corner C`): 3.07 / 3.33 / 2.87 us at tt / ss_cold /
* ff_hot (the same in the CI run of commit db6e87d), against CLK's half period of 2.5 us; that bench holds VREF within its rows at every corner (design
* notes, "The missing-clock hold"). While CLK runs the detector makes no switching event: each ramp is set back
* to VDD at CLK's edge before it reaches VTH. It draws about 1.8 uA (the idd row at tt: 27.76 uA in the CI run
* of commit db6e87d against 25.92 uA without it, CI run of commit 5c326bf); the 0.12 uA above is the rest. This is the review's second choice: the local oscillator (the
* first) was tried three times and not taken (signoff/pending).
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
* FF T: on CLK falling, D = C ? NT : T (samples NT only at notch edges); NT sets it at once
xmn34 NT cq td VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: T follows NT only at notch edges
xmp32 NT cq_b td VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: T follows NT only at notch edges
xmn35 tq cq_b td VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: T follows NT only at notch edges
xmp33 tq cq td VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG mux: T follows NT only at notch edges
* ft: master latch (transparent while f2 high)
xmn36 td f2 ft_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp34 td f2b ft_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp35 ft_g1_x ft_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR: asynchronous set forces the master to 1
xmp36 ft_mb NT ft_g1_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR: asynchronous set forces the master to 1
xmn37 ft_mb ft_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR: asynchronous set forces the master to 1
xmn38 ft_mb NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR: asynchronous set forces the master to 1
xmp37 ft_mf ft_mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn39 ft_mf ft_mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins, static hold
xmn40 ft_mf f2b ft_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp38 ft_mf f2 ft_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
* ft: slave latch (transparent while f1 high)
xmn41 ft_mb f1 ft_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp39 ft_mb f1b ft_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp40 tq ft_s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND: asynchronous set forces the output to 1
xmp41 tq ntb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND: asynchronous set forces the output to 1
xmn42 tq ft_s ft_g2_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND: asynchronous set forces the output to 1
xmn43 ft_g2_x ntb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND: asynchronous set forces the output to 1
xmp42 ft_sf tq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn44 ft_sf tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.6 weak keeper: the input TG always wins
xmn45 ft_sf f1b ft_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp43 ft_sf f1 ft_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min TG: only latch nodes behind it
xmp44 tq_b tq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
xmn46 tq_b tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, complement for the next-state logic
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
* notch outputs with the T override and the hold: nab0 = NOR(a1, T), NA = NOR(nab0, HOLD); likewise NB
xmp69 gna_x a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp70 nab0 tq gna_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn75 nab0 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn76 nab0 tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp71 NA nab0 na_x VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NOR2 with HOLD, W 2.52 in series: drives the notch switch gates as the inverter did (W 1.26)
xmp71m na_x HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NOR2: HOLD high opens every notch switch (NA = 0)
xmn77 NA nab0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ NOR2 pull-down, as the inverter's
xmn77m NA HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ NOR2: HOLD pulls NA low
xmp72 NAB NA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: complement of NA, one stage later
xmn78 NAB NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: complement of NA, one stage later
xmp73 gnb_x b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp74 nbb0 tq gnb_x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn79 nbb0 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmn80 nbb0 tq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size NOR, 200 kHz needs no drive
xmp75 NB nbb0 nb_x VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NOR2 with HOLD, as NA's
xmp75m nb_x HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NOR2: HOLD high opens every notch switch (NB = 0)
xmn81 NB nbb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ NOR2 pull-down
xmn81m NB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ NOR2: HOLD pulls NB low
xmp76 NBB NB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ W 1.26/0.63: complement of NB, one stage later
xmn82 NBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ W 1.26/0.63: complement of NB, one stage later
* ---- missing-clock hold (design review R20, second choice): when CLK has made no edge for t_d (~3 us, CLK's
* half period is 2.5 us), HOLD opens every notch switch (NA = NB = 0): Ch holds VG, the window that was running
* keeps its charge on its Cs, and the divider keeps its state, so when CLK returns the same window goes on where
* it stopped and the loop is never closed unchopped. No latch: HOLD is a level, true while a ramp is below VTH.
* Ramp A (time since CLK fell) is held at VDD while CLK is high, ramp B (time since CLK rose) while CLK is low;
* each discharges through R_r into ~1.6 pF (an lvt nfet's gate, inverted over the whole VDD..VDD/2 swing) and is
* compared with VTH = VDD/2 from two equal resistors: t_d = R_r C ln 2 plus the comparator's delay, ratiometric
* to VDD and free of the MOS thresholds. NT high pulls VTH to 0: no timeout during start-up.

xr_d1 VDD m_vth VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ divider top, ~2.9 MOhm: equal to xr_d2, so VTH = VDD/2 by ratio only
xr_d2 m_vth VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ divider bottom, equal to xr_d1
xmn_nt m_vth NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NT high: VTH pulled to 0 (beats 2.9 MOhm), no ramp can time out during start-up
xmp_ra m_ra ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp A: held at VDD while CLK is high (ckb low), discharges from CLK's fall; min: ~30 ns to recharge 1.6 pF
xr_ra m_ra VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2850 $ ramp resistor R_r: t_d = R_r C ln 2 + the comparator's delay, ~3 us
xc_ra VSS m_ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ C ~1.6 pF as an lvt nfet gate (inverted from 0.4 V: over the whole ramp), chosen over MIM, which moves +-12% over the corners (design notes, second attempt)
xmp_rb m_rb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp B: held at VDD while CLK is low (ck low), discharges from CLK's rise; min: ~30 ns to recharge 1.6 pF
xr_rb m_rb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2850 $ ramp resistor R_r: t_d = R_r C ln 2 + the comparator's delay, ~3 us
xc_rb VSS m_rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ C ~1.6 pF as an lvt nfet gate (inverted from 0.4 V: over the whole ramp), chosen over MIM, which moves +-12% over the corners (design notes, second attempt)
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
xmp_o1 HOLD m_o VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5: m_o's ~1.3 V high still reads high
xmn_o1 HOLD m_o VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: HOLD = not m_o, high while CLK is missing
xmp_o2 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: HOLDB, for the notch's clamp switch
xmn_o2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
.ends tunref_clkgen
