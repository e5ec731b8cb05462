* tunref_chop: the input chopper of TUNREF's loop amplifier. PH1 high: IP->OP, IN->ON (straight);
* PH2 high: IP->ON, IN->OP (crossed); break-before-make (the clock generator's ~20 ns dead time), so the
* core's two sense nodes are never shorted and the OTA's gates simply hold in the dead time.
* Four equal CMOS transmission gates of lvt devices: the inputs sit at 0.5 to 0.85 V, mid-rail at 1.7 V,
* where standard-Vt gates would be tens of kOhm at ss, -40 C. No DC current flows in them (they only drive
* the OTA's gates), so their resistance sets only the settling (kOhm x ~50 fF) and the charge-injection
* residual (2 f_chop q dR); minimum devices keep q to a few fC, and all four gates are alike so that the
* injection into OP and ON matches. Source resistance is ~25 kOhm on both sides (core, trim replica).
* Units are um; ad/as = 0.29*W, pd/ps = 2*(W+0.29).
.subckt tunref_chop IP IN OP ON PH1 PH1B PH2 PH2B VDD VSS
* straight, IP -> OP
xn1 IP PH1  OP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min lvt nfet: least charge
xp1 IP PH1B OP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min lvt pfet: least charge
* straight, IN -> ON
xn2 IN PH1  ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn1
xp2 IN PH1B ON VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp1
* crossed, IP -> ON
xn3 IP PH2  ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn1
xp3 IP PH2B ON VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp1
* crossed, IN -> OP
xn4 IN PH2  OP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn1
xp4 IN PH2B OP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp1
.ends tunref_chop
