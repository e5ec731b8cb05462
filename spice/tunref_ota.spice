* tunref_ota: the loop amplifier of TUNREF. Single-ended folded cascode with an nfet_01v8_lvt input pair
* (input common mode 0.45 to 0.85 V), cascoded, an output chopper and a mirror chopper inside.
*
*   INP/INN -> M1/M2 (drains D1/D2) -> input cascodes MCA1/MCA2 -> fold nodes X1/X2, fed by MP1/MP2 from VDD
*   output chopper : X1/X2 -> cascode sources S1/S2 of MPC1/MPC2 (PH1 straight, PH2 crossed)
*   MPC1 -> Y1 (mirror side), MPC2 -> OUT; MNC1/MNC2 nfet cascodes, sources Z1/Z2
*   mirror chopper : Z1/Z2 -> mirror drains W1/W2 of MN1/MN2 (PH1 straight, PH2 crossed)
*   MN1/MN2 gates on Y1 (low-voltage cascode mirror).
* The input chopper (tunref_chop, its own cell) and the output chopper turn together, so OUT sources current
* when INP > INN in both states. The offsets of M1/M2 and MP1/MP2 are modulated by the output chopper, the
* mismatch of MN1/MN2 by the mirror chopper (the two mirror devices exchange branches every half period):
* all leave the OTA as 100 kHz square-wave currents, which the ping-pong notch integrates to zero.
* Both current-mode choppers are make-before-break: each switch is driven by the OTHER phase's level, so in
* the ~20 ns dead time all four conduct and no node of the current path floats (a floating fold node would
* charge towards VDD within the dead time and kick the output at every edge).
*
* Output range (design review R6, R14). VG runs from ~0.52 V (ss, -40 C) to ~0.89 V (ff, 125 C), and at 125 C
* every device's intrinsic gain is low, so the first cut's range at ff_hot was 0.79 to 0.90 V at 1.9 V and
* ended below VG at 1.7 V (line 2.1 mV there). This cut widens it: the cascodes are wide (weak inversion, Vdsat
* ~0.1 V instead of ~0.3 V at 125 C), the pfet cascode bias leaves MP1/MP2 ~0.1 V of Vsd above Vdsat, the input
* pair is cascoded (its ro no longer loads the fold node), and the tail and bias units are wide so that the tail
* keeps ~0.1 V at the lowest common mode (0.48 V at ff_hot). Figures: `signoff sim signoff/tunref.toml vgwin
* --corner C --at vdd=1.7,1.9` (range), `signoff run signoff/tunref_ota.toml` (DC gain of the drawn OTA).
*
* Bias: IBN receives ~1 uA (PTAT) from the bias cell into the nfet diode MB0, the unit of every nfet bias
* current (tail 2 units; 1-unit sinks for the VBP1 and VBP2 diodes). pfet units of 1 uA from VBP1 feed the VBN2
* diode and the VCN stack. Supply current ~8 uA at tt: MP1+MP2 4 uA (which carry the 2 uA tail), four bias
* branches of 1 uA; the IBN current itself is counted in the bias cell.
* Ratios are made of identical units (m= or separate instances) because sky130's fet models are binned in W
* and L: a W=4 copy of a W=2 diode is off by ~8%.
* Units are um (kit SCALE 1e-6); ad/as = 0.29*W, pd/ps = 2*(W+0.29).
.subckt tunref_ota INP INN OUT PH1 PH1B PH2 PH2B IBN VDD VSS

*--- bias -------------------------------------------------------------------------------------------------
* IBN diode, unit of the nfet bias mirrors: W/L = 4 keeps 1 uA near weak inversion, Vdsat under 0.1 V at 125 C
xmb0  IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, L=2 for ratio accuracy
* tail: two units; W/L = 4 so that it stays near saturation with the tail node at ~0.1 V (ff, 125 C, Vcm 0.48 V)
xmt   TAIL IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units = 2 uA
* sink for the pfet diode MPB1 (VBP1, gate of the top sources)
xmb1  VBP1 IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit = 1 uA
* sink for the cascode bias diode MPB2 (VBP2)
xmb2  VBP2 IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit = 1 uA
* VBP1 diode: the unit of MP1/MP2 (each is two units), 1 uA. Its drain goes through MPB1C, a copy of the
* cascodes at their current, so it works at MP1's Vsd and the 1:2 ratio holds (wide-swing bias)
xmpb1 PB1  VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of MP1/MP2, 1 uA
xmpb1c VBP1 VBP2 PB1 VDD  sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ copy of MPC1
* VBP2 diode: lvt like the cascodes and in strong inversion (W/L 1/6), so its Vsg exceeds the wide cascodes'
* by MP's Vsd: Vdsat(MP) + ~0.1 V at every corner (its Vsg falls less with temperature than theirs, as MP's
* Vdsat rises). W = 1.0: at 0.42 MP sat ~0.2 V deeper and the output range's top at 1.7 V fell below VG at ff_hot
xmpb2 VBP2 VBP2 VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.0 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets Vsd(MP)
* 1 uA from VDD into the nfet cascode bias diode MNB3
xmpb3 VBN2 VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of MP1, 1 uA
* VBN2 diode: same L as MN1/MN2 and ~1.9x their current density, so the mirror drains sit ~0.1 V above Vdsat(MN)
* and follow its rise with temperature (0.2 V at ss, -40 C to 0.46 V at ff, 125 C). W trades the range's bottom
* at ss_cold (VG lowest there) against the gain at ff_hot (MN's ro near Vdsat): 0.85 lost 10 mV of gain range at
* ff_hot, 0.7 lost 30 mV of the bottom at ss_cold (vgwin at both supplies)
xmnb3 VBN2 VBN2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.78 l=17.5 nf=1 ad=0.23 as=0.23 pd=2.14 ps=2.14 $ sets the mirror drains
* VCN, the input cascodes' gate: two unit diodes on 1 uA, ~2 Vgs (~1.1 V at ff_hot, ~1.6 V at ss_cold) puts the
* pair's drains D1/D2 ~0.3 V or more above the tail over the whole common-mode range, and X1/X2 (~VDD-0.45 V)
* leaves the cascodes ~0.5 V of Vds
xmpb4 VCN  VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of MP1, 1 uA
xmcd1 VCN  VCN  VCM  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit diode, upper
xmcd2 VCM  VCM  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit diode, lower

*--- input pair -------------------------------------------------------------------------------------------
* lvt, W/L = 5: weak/moderate inversion at 1 uA each, gm ~22 uS; 80 um^2 each: sigma(dVt) ~0.9 mV (chopped).
* Its ro (~8 Mohm at 125 C, no longer growing past L=4) no longer loads the fold node: the cascodes below do
xm1   D1   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm ~22 uS at 1 uA
xm2   D2   INN  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm1
* input cascodes: lvt W/L = 5, weak inversion, gm*ro ~100: the pair's share of the fold node's conductance drops
* from ~120 nS to ~1 nS at 125 C, so MP1/MP2 alone set it (inside the choppers: their mismatch is chopped)
xmca1 X1   VCN  D1   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of xm1
xmca2 X2   VCN  D2   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of xm2

*--- top current sources: 2 uA each (1 uA input + 1 uA folded), each two units of MPB1 in their own instances
*    (own mismatch draws); strong inversion (gm/ID ~6 /V) halves their noise and mismatch at the input; L=8 for ro
xmp1a X1   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp1b X1   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp2a X2   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp2b X2   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA

*--- output chopper (make-before-break; PH1 straight X1->S1, X2->S2; PH2 crossed X1->S2, X2->S1) ----------
* lvt pfet at the fold nodes (~VDD-0.4 V): Vsg ~1.3 V, a few kOhm against the cascodes' 1/gm ~50 kOhm;
* minimum size for the least switch charge. Straight switches open only while PH2 is high, crossed only in PH1.
xso1  X1   PH2  S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xso2  X2   PH2  S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xso3  X1   PH1  S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min
xso4  X2   PH1  S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min

*--- pfet cascodes: lvt so that VBP2 stays >= 0.45 V above VSS at ss, -40 C, 1.7 V; W/L = 8, weak inversion:
*    Vsd(sat) ~0.13 V at 125 C (W/L = 1 needed ~0.28 V, which put OUT's range below VG at ff_hot, 1.7 V).
*    They sit after the output chopper, so their Vt mismatch is NOT chopped: it moves S1 against S2 and so the
*    fold currents by dVt/R_X, an input offset dVt/(gm1 R_X). 512 um^2 each (pfet lvt Avt 10.9 mV um): sigma(dVt)
*    ~0.7 mV. Drawn as two interleaved halves each (layout/tunref_ota.tcl).
xmpc1 Y1   VBP2 S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 512 um^2: residual
xmpc2 OUT  VBP2 S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to xmpc1

*--- nfet cascodes: L=8 (longer L adds no gm*ro in this model); W/L = 4 keeps them in weak inversion
*    (Vds,sat ~0.1 V at 125 C), so OUT can come within ~0.2 V of the mirror drains
xmnc1 Y1   VBN2 Z1   VSS  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 uA, gm*ro ~250 at 125 C
xmnc2 OUT  VBN2 Z2   VSS  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xmnc1

*--- mirror chopper (make-before-break; PH1 straight W1->Z1, W2->Z2; PH2 crossed W1->Z2, W2->Z1) -----------
* nfet at ~0.3..0.55 V with the gate at VDD: ~1 kOhm, in series with 1/gm of the cascodes; minimum size
xsm1  W1   PH2B Z1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xsm2  W2   PH2B Z2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xsm3  W1   PH1B Z2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min
xsm4  W2   PH1B Z1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min

*--- mirror: strong inversion, gm/ID ~3.5 / 5.6 / 8 /V at ff_hot / tt / ss_cold (<= 8, R7), 25 um^2 each ---
xmn1  W1   Y1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.45 l=17.5 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ 25.4 um^2, 1 uA
xmn2  W2   Y1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.45 l=17.5 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ matched to xmn1
.ends tunref_ota
