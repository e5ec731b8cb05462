* tunref_ota: the loop amplifier of TUNREF. Single-ended folded cascode with an nfet_01v8_lvt input pair
* (input common mode 0.5 to 0.85 V), an output chopper and a mirror chopper inside.
*
*   INP/INN -> M1/M2 (drains X1/X2, fed by MP1/MP2 from VDD)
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
* Bias: IBN receives ~1 uA (PTAT) from the bias cell into the nfet diode MB0, the unit of every nfet bias
* current (tail 2 units; three 1-unit bias branches). Supply current ~7 uA at tt: MP1+MP2 4 uA (which carry
* the 2 uA tail), bias branches 3 x 1 uA; the IBN current itself is counted in the bias cell.
* Ratios are made of identical units (m= or separate instances) because sky130's fet models are binned in W
* and L: a W=4 copy of a W=2 diode is off by ~8%.
* Measured (.ac, notch switches closed, 51 pF, OUT at the corner's VG): gm 21.6 / 19.4 / 22.5 uS and A0 91.2 /
* 88.4 / 85.4 dB at tt (0.7 V) / ss_cold (0.5 V) / ff_hot (0.9 V); at 125 C the lvt pair's and the lvt
* cascodes' ro limit the fold side, so ff_hot misses the 90 dB aim (open item).
* Units are um (kit SCALE 1e-6); ad/as = 0.29*W, pd/ps = 2*(W+0.29).
.subckt tunref_ota INP INN OUT PH1 PH1B PH2 PH2B IBN VDD VSS

*--- bias -------------------------------------------------------------------------------------------------
* IBN diode, unit of the nfet bias mirrors: W/L = 1 puts 1 uA in moderate inversion, Vdsat ~0.1 V
xmb0  IBN  IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, L=2 for ratio accuracy
* tail: two units; moderate inversion keeps it saturated with the tail node at ~0.15 V (ff, 125 C, Vcm 0.53 V)
xmt   TAIL IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units = 2 uA
* sink for the pfet diode MPB1 (VBP1, gate of the top sources)
xmb1  VBP1 IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit = 1 uA
* sink for the cascode bias diode MPB2 (VBP2)
xmb2  VBP2 IBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit = 1 uA
* VBP1 diode: the unit of MP1/MP2 (each is two units), 1 uA. Its drain goes through MPB1C, a copy of the
* cascodes at their current, so it works at MP1's Vsd and the 1:2 ratio holds (wide-swing bias)
xmpb1 PB1  VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of MP1/MP2, 1 uA
xmpb1c VBP1 VBP2 PB1 VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of MPC1
* VBP2 diode: lvt like the cascodes, 1/19 of their W/L at the same current, so its Vsg exceeds theirs by
* Vdsat(MP)+0.1 V: Vsd(MP) = 0.32 / 0.40 / 0.51 V at ss_cold / tt / ff_hot against Vdsat 0.2 / 0.26 / 0.35
xmpb2 VBP2 VBP2 VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets Vsd(MP)
* 1 uA from VDD into the nfet cascode bias diode MNB3
xmpb3 VBN2 VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of MP1, 1 uA
* VBN2 diode: same L as MN1/MN2, ~2.4x their current density: Vgs = Vth + ~1.55 Vov(MN) leaves the mirror
* drains at Vdsat(MN) + ~0.13 V (0.33 / 0.42 / 0.56 V at ss_cold / tt / ff_hot), tracking VG's own spread
xmnb3 VBN2 VBN2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6 l=17.5 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ W = MN/2.4

*--- input pair -------------------------------------------------------------------------------------------
* lvt, W/L = 5: weak/moderate inversion at 1 uA each, gm ~22 uS; L=4 for ro (an lvt nfet's ro stops growing
* past L=4, and ro(M1)||ro(MP1) at the fold node sets the gain); 80 um^2 each: sigma(dVt) ~0.9 mV (chopped)
xm1   X1   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm ~22 uS at 1 uA
xm2   X2   INN  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm1

*--- top current sources: 2 uA each (1 uA input + 1 uA folded), each two units of MPB1 in their own instances
*    (own mismatch draws); strong inversion (gm/ID ~6 /V) halves their noise and mismatch at the input; L=8 for ro
xmp1a X1   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp1b X1   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp2a X2   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA
xmp2b X2   VBP1 VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1 uA

*--- output chopper (make-before-break; PH1 straight X1->S1, X2->S2; PH2 crossed X1->S2, X2->S1) ----------
* lvt pfet at the fold nodes (~VDD-0.4 V): Vsg ~1.3 V, a few kOhm against the cascodes' 1/gm ~100 kOhm;
* minimum size for the least switch charge. Straight switches open only while PH2 is high, crossed only in PH1.
xso1  X1   PH2  S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xso2  X2   PH2  S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xso3  X1   PH1  S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min
xso4  X2   PH1  S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min

*--- pfet cascodes: lvt so that VBP2 stays >= 0.45 V above VSS at ss, -40 C, 1.7 V (a standard pfet would need
*    VBP2 ~0.05 V); gm*ro ~500 at 27 C (~170 at 125 C). They sit after the output chopper, so their Vt mismatch
*    is NOT chopped: it moves S1 against S2 and so the fold currents by dVt/R_X, an input offset dVt/(gm1 R_X)
*    with gm1 R_X ~130. 256 um^2 each (pfet lvt Avt 10.9 mV um): sigma(dVt) ~1 mV -> ~7 uV residual (R7 row 60)
xmpc1 Y1   VBP2 S1   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 256 um^2: residual
xmpc2 OUT  VBP2 S2   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xmpc1

*--- nfet cascodes: L=8 for gm*ro ~210..330; W/L=1 keeps them in weak inversion (Vds,sat ~0.1 V) so OUT can
*    come within ~0.15 V of the mirror drains
xmnc1 Y1   VBN2 Z1   VSS  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, gm*ro ~250
xmnc2 OUT  VBN2 Z2   VSS  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, gm*ro ~250

*--- mirror chopper (make-before-break; PH1 straight W1->Z1, W2->Z2; PH2 crossed W1->Z2, W2->Z1) -----------
* nfet at ~0.3..0.55 V with the gate at VDD: ~1 kOhm, in series with 1/gm of the cascodes; minimum size
xsm1  W1   PH2B Z1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xsm2  W2   PH2B Z2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ straight, min
xsm3  W1   PH1B Z2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min
xsm4  W2   PH1B Z1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crossed, min

*--- mirror: strong inversion, gm/ID 3.9 / 5.8 / ~8 /V at ff_hot / tt / ss_cold (<= 8, R7), 25 um^2 each ---
xmn1  W1   Y1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.45 l=17.5 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ 25.4 um^2, 1 uA
xmn2  W2   Y1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.45 l=17.5 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ matched to xmn1
.ends tunref_ota
