TUNREF ota_ac: DC gain of the OTA alone at the corner's VG, each frozen chopper state
* The row of signoff/tunref_ota.toml on the OTA alone (its extracted layout under signoff run).
* Ports driven as in the loop: both inputs at the corner's input common mode {vcm_ota} (SA, from the loop
* bench's operating point), IBN fed by a copy of the bias cell (spice/tunref_bias.spice, schematic) as in the
* product, its VREF held at 1.25 V (start-up comparator off) and its IBP into a pfet diode like the follower's.
* The output is held at the corner's VG {vg_ota} (from the loop bench) by a 1e15 H inductor to a DC source: a
* short at DC, an open at 1 mHz (6e12 ohm against the OTA's ~1e9). Two copies, the chopper phases frozen
* straight (xa: PH1 high) and crossed (xb: PH2 high). The differential AC input is 1 V, so the output at
* 1 mHz is the DC gain; a0_db is the lower of the two states.
.include $ROOT/spice/tunref_bias.spice
vsup vdd 0 dc {vdd}
vref vref 0 dc 1.25
vcmp inp 0 dc {vcm_ota} ac 0.5
vcmn inn 0 dc {vcm_ota} ac 0.5 180
xbias vref vgb ibn ibp nt vdd 0 tunref_bias
vgb vgb 0 dc {vg_ota}
xmd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one IBN for both copies would split it: the second copy gets its own bias cell
xbias2 vref vgb ibn2 ibp2 nt2 vdd 0 tunref_bias
xmd2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* straight: PH1 = VDD, PH1B = 0, PH2 = 0, PH2B = VDD; crossed: the reverse
xa inp inn outa vdd 0 0 vdd ibn vdd 0 tunref_ota
xb inp inn outb 0 vdd vdd 0 ibn2 vdd 0 tunref_ota
la outa hold 1e15
lb outb hold 1e15
vhold hold 0 dc {vg_ota}
.control
set num_threads=1
op
let ia_na = i(vhold)*1e9
echo "op_ihold_na = $&ia_na"
ac dec 5 1m 10
let ga = db(v(outa))
let gb = db(v(outb))
let a0a = ga[0]
let a0b = gb[0]
echo "a0_state1_db = $&a0a"
echo "a0_state2_db = $&a0b"
let a0 = a0a
if a0b < a0a
  let a0 = a0b
end
echo "a0_db = $&a0"
* ngspice CPU time of the analyses, for the CPU table of make test (tunref/cputime.py)
rusage time
.endc
.end
