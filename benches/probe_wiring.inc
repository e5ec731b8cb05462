* Bench wiring of TUNREF's leaves, for the benches that must reach inside the loop (bench side only).
* It is the product's top level (spice/tunref.spice) with two ideal sources added:
*   VOSI between the input chopper's output and the OTA's non-inverting input: an offset INSIDE the choppers,
*        which chopping must remove (the ripple and offset benches, design review R10);
*   VSTEP in series with SA OUTSIDE the choppers: a step at the OTA's input as the loop sees it (step bench).
* Parameters: vos (V, DC), vstep (V), tstep (s, time of the step).
.subckt tunref_probe VDD VSS CLK T0 T1 T2 T3 T4 T5 VREF HOLD vos=0 vstep=0 tstep=1
xcore  VREF SA TTOP TBOT VSS                         tunref_core
xtrim  TTOP TBOT SB T0 T1 T2 T3 T4 T5 VDD VSS        tunref_trim
vstep  SA SAX pulse(0 {vstep} {tstep} 1n 1n 1 2)
xchop  SAX SB CIPX CIN PH1 PH1B PH2 PH2B VDD VSS     tunref_chop
vosi   CIP CIPX dc {vos}
xota   CIP CIN OTO PH1 PH1B PH2 PH2B IBN VDD VSS     tunref_ota
xnotch OTO VG NA NAB NB NBB HOLD HOLDB VDD VSS       tunref_notch
xout   VG VREF IBP VDD VSS                           tunref_out
xclk   CLK NT PH1 PH1B PH2 PH2B NA NAB NB NBB HOLD HOLDB VDD VSS tunref_clkgen
xbias  VREF VG IBN IBP NT VDD VSS                    tunref_bias
.ends tunref_probe
