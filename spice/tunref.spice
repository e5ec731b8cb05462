* TUNREF: chopped 1.25 V bandgap reference, SKY130. Top level: wiring only, no devices.
* Benches include this file (.include $ROOT/spice/tunref.spice); the leaf cells come from signoff's netlist.
*
* Signal flow: the core's two sense nodes SA (Q1 leg) and SB (the trim tap in the Q2 leg) pass the input
* chopper to the folded-cascode OTA, whose chopped output current OTO is integrated by the ping-pong notch
* into VG; the PMOS follower turns VG into VREF, which feeds the core. HOLD (CLK missing) opens the notch and is
* brought out as a pin for the control logic (its LOSC input). Loop sign: VREF up moves SB up more
* than SA (beta about +1/11.6), SB drives the OTA's inverting input, so VG and VREF come back down.
.subckt tunref VDD VSS CLK T0 T1 T2 T3 T4 T5 VREF HOLD
xcore  VREF SA TTOP TBOT VSS                         tunref_core
xtrim  TTOP TBOT SB T0 T1 T2 T3 T4 T5 VDD VSS        tunref_trim
xchop  SA SB CIP CIN PH1 PH1B PH2 PH2B VDD VSS       tunref_chop
xota   CIP CIN OTO PH1 PH1B PH2 PH2B IBN VDD VSS     tunref_ota
xnotch OTO VG NA NAB NB NBB HOLD HOLDB VDD VSS       tunref_notch
xout   VG VREF IBP VDD VSS                           tunref_out
xclk   CLK NT PH1 PH1B PH2 PH2B NA NAB NB NBB HOLD HOLDB VDD VSS tunref_clkgen
xbias  VREF VG IBN IBP NT VDD VSS                    tunref_bias
.ends tunref
