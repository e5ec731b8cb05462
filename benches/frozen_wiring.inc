* Bench wiring of TUNREF's leaves with the clock generator replaced by DC levels, for .ac and .noise (bench side
* only): the choppers held in one state (chop=1: PH1 on, straight; chop=0: PH2 on, crossed) and all four notch
* switches closed (NA = NB = 1), as with NT high, so that every capacitor has a DC path. The loop may be broken
* at VG: the notch's output VGN reaches the follower's gate VGF through LBRK (a short at DC, open in .ac) and an
* AC test source couples into VGF through CBRK; with brk=0 both are replaced by a plain short.
* The follower's gate is a high-impedance node, so a voltage injected there gives the loop gain -VGN/VGF.
.subckt tunref_frozen VDD VSS T0 T1 T2 T3 T4 T5 VREF VGN VGF chop=1
xcore  VREF SA TTOP TBOT VSS                         tunref_core
xtrim  TTOP TBOT SB T0 T1 T2 T3 T4 T5 VDD VSS        tunref_trim
xchop  SA SB CIP CIN PH1 PH1B PH2 PH2B VDD VSS       tunref_chop
xota   CIP CIN OTO PH1 PH1B PH2 PH2B IBN VDD VSS     tunref_ota
xnotch OTO VGN NA NAB NB NBB HOLD HOLDB VDD VSS      tunref_notch
xout   VGF VREF IBP VDD VSS                          tunref_out
xbias  VREF VGN IBN IBP NT VDD VSS                   tunref_bias
bph1  PH1  VSS v=v(VDD,VSS)*{chop}
bph1b PH1B VSS v=v(VDD,VSS)*{1-chop}
bph2  PH2  VSS v=v(VDD,VSS)*{1-chop}
bph2b PH2B VSS v=v(VDD,VSS)*{chop}
bna   NA   VSS v=v(VDD,VSS)
bnb   NB   VSS v=v(VDD,VSS)
vnab  NAB  VSS dc 0
vnbb  NBB  VSS dc 0
* the missing-clock hold off (HOLD low), as while CLK runs
vhold  HOLD  VSS dc 0
bholdb HOLDB VSS v=v(VDD,VSS)
.ends tunref_frozen
