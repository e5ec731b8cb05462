* tunref_core: Kuijk bandgap core of TUNREF (SKY130, res_high_po ratio resistors, pnp_05v5 4:36).
*
* VREF -> R3 -> VBG, R4 from VBG to VSS: VREF = VBG + R3*(VBG/R4 + I_legs).
* From VBG two equal legs: R2a -> SAI -> Q1 (four pnp units, diode), and R2b -> TTOP, the trim network (cell
* tunref_trim, TTOP..TBOT), R1 -> Q2 (36 pnp units). The loop (OTA through the choppers) forces SA = SB (the
* selected tap); then dVbe = Vt*ln(9*Ia/Ib) lies across R1 plus the part of the trim network below the tap,
* and the PTAT current through R2 adds to Vbe.
* Figures, ideal amplifier, code 32 (bench core_ideal, `signoff sim signoff/tunref_core.toml core_ideal
* --schematic`, each corner at its own temperature): VREF 1.2521 V at tt (27 C), 1.2503 V at ss_cold (-40 C),
* 1.2452 V at ff_hot (125 C); at tt a leg carries 2.73 uA, the core draws 7.64 uA in all (so R4 2.18 uA), and
* Q1's Vbe is 0.670 V; 5.86 uA in all at ss_cold, 10.36 uA at ff_hot. Bow of VREF(T) at code 32 (bench bow,
* `signoff sim signoff/tunref.toml bow --corner tt`): 5.39 mV over -40..125 C, peak at 30 C, VREF(27 C)
* 2.68 mV above the bow's centre, so the trim target is 1.250 V + 2.68 mV (design review R9).
* What one PTAT trim leaves of mismatch (bench tilt, `signoff sim signoff/tunref.toml tilt --corner tt
* --samples 20`, continuous trim): the spread (sigma) of VREF(-40 C) - VREF(27 C) is 0.42 mV, of VREF(125 C) -
* VREF(27 C) 0.80 mV; with one Q1 unit and eight Q2 (the core of commit 904ea49, trimmed to its own target,
* 1.250 V + 1.94 mV) the same bench gave 0.72 and 1.35 mV. It comes from the pnp units (review R17): see Q1.
*
* Resistors: res_high_po, one width (1.41 um, a kit generator width), all ratio resistors (R1, R2a, R2b, R3,
* R5) from one unit segment U (l=4.545 um; the kit's generator draws 4.55 um) so that their ratios track in
* process and temperature; R4 from a long segment (l=66.83 um): R4 sets only VBG*R3/R4 (R3/R4 = 1.7% of VREF),
* so its head/body mix matters little. Unit counts were chosen so that R2/R1 and R3/R1 are ratios of whole
* units (140:15:7); the trim string's spare ends put the trim target at code 32. Each segment is its own
* instance, so each draws its own mismatch. Resistor mismatch leaves trimmed VREF(T) nearly unchanged: it
* moves the PTAT gain, which the trim restores (review R17).
.subckt tunref_core VREF SA TTOP TBOT VSS
* R3: 7 units. Sets VREF - VBG = R3*(VBG/R4 + I_legs): a constant part through R4, a PTAT part through the legs.
xr3_u0 VREF r3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 1/7
xr3_u1 r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 2/7
xr3_u2 r3_2 r3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 3/7
xr3_u3 r3_3 r3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 4/7
xr3_u4 r3_4 r3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 5/7
xr3_u5 r3_5 r3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 6/7
xr3_u6 r3_6 VBG VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R3 unit 7/7
* R4: 35 long segments. Scales VBG by (1 + R3/R4); its current is VBG/R4 (2.18 uA at tt, core_ideal above).
xr4_u0 VBG r4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 1/35
xr4_u1 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 2/35
xr4_u2 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 3/35
xr4_u3 r4_3 r4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 4/35
xr4_u4 r4_4 r4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 5/35
xr4_u5 r4_5 r4_6 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 6/35
xr4_u6 r4_6 r4_7 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 7/35
xr4_u7 r4_7 r4_8 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 8/35
xr4_u8 r4_8 r4_9 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 9/35
xr4_u9 r4_9 r4_10 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 10/35
xr4_u10 r4_10 r4_11 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 11/35
xr4_u11 r4_11 r4_12 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 12/35
xr4_u12 r4_12 r4_13 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 13/35
xr4_u13 r4_13 r4_14 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 14/35
xr4_u14 r4_14 r4_15 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 15/35
xr4_u15 r4_15 r4_16 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 16/35
xr4_u16 r4_16 r4_17 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 17/35
xr4_u17 r4_17 r4_18 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 18/35
xr4_u18 r4_18 r4_19 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 19/35
xr4_u19 r4_19 r4_20 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 20/35
xr4_u20 r4_20 r4_21 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 21/35
xr4_u21 r4_21 r4_22 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 22/35
xr4_u22 r4_22 r4_23 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 23/35
xr4_u23 r4_23 r4_24 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 24/35
xr4_u24 r4_24 r4_25 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 25/35
xr4_u25 r4_25 r4_26 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 26/35
xr4_u26 r4_26 r4_27 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 27/35
xr4_u27 r4_27 r4_28 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 28/35
xr4_u28 r4_28 r4_29 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 29/35
xr4_u29 r4_29 r4_30 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 30/35
xr4_u30 r4_30 r4_31 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 31/35
xr4_u31 r4_31 r4_32 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 32/35
xr4_u32 r4_32 r4_33 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 33/35
xr4_u33 r4_33 r4_34 VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 34/35
xr4_u34 r4_34 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=66.83 $ R4 segment 35/35
* R2a, R2b: 140 units each; they set the leg current (2.73 uA at tt, core_ideal above).
xr2a_u0 VBG r2a_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 1/140
xr2a_u1 r2a_1 r2a_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 2/140
xr2a_u2 r2a_2 r2a_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 3/140
xr2a_u3 r2a_3 r2a_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 4/140
xr2a_u4 r2a_4 r2a_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 5/140
xr2a_u5 r2a_5 r2a_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 6/140
xr2a_u6 r2a_6 r2a_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 7/140
xr2a_u7 r2a_7 r2a_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 8/140
xr2a_u8 r2a_8 r2a_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 9/140
xr2a_u9 r2a_9 r2a_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 10/140
xr2a_u10 r2a_10 r2a_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 11/140
xr2a_u11 r2a_11 r2a_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 12/140
xr2a_u12 r2a_12 r2a_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 13/140
xr2a_u13 r2a_13 r2a_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 14/140
xr2a_u14 r2a_14 r2a_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 15/140
xr2a_u15 r2a_15 r2a_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 16/140
xr2a_u16 r2a_16 r2a_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 17/140
xr2a_u17 r2a_17 r2a_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 18/140
xr2a_u18 r2a_18 r2a_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 19/140
xr2a_u19 r2a_19 r2a_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 20/140
xr2a_u20 r2a_20 r2a_21 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 21/140
xr2a_u21 r2a_21 r2a_22 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 22/140
xr2a_u22 r2a_22 r2a_23 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 23/140
xr2a_u23 r2a_23 r2a_24 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 24/140
xr2a_u24 r2a_24 r2a_25 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 25/140
xr2a_u25 r2a_25 r2a_26 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 26/140
xr2a_u26 r2a_26 r2a_27 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 27/140
xr2a_u27 r2a_27 r2a_28 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 28/140
xr2a_u28 r2a_28 r2a_29 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 29/140
xr2a_u29 r2a_29 r2a_30 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 30/140
xr2a_u30 r2a_30 r2a_31 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 31/140
xr2a_u31 r2a_31 r2a_32 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 32/140
xr2a_u32 r2a_32 r2a_33 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 33/140
xr2a_u33 r2a_33 r2a_34 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 34/140
xr2a_u34 r2a_34 r2a_35 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 35/140
xr2a_u35 r2a_35 r2a_36 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 36/140
xr2a_u36 r2a_36 r2a_37 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 37/140
xr2a_u37 r2a_37 r2a_38 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 38/140
xr2a_u38 r2a_38 r2a_39 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 39/140
xr2a_u39 r2a_39 r2a_40 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 40/140
xr2a_u40 r2a_40 r2a_41 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 41/140
xr2a_u41 r2a_41 r2a_42 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 42/140
xr2a_u42 r2a_42 r2a_43 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 43/140
xr2a_u43 r2a_43 r2a_44 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 44/140
xr2a_u44 r2a_44 r2a_45 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 45/140
xr2a_u45 r2a_45 r2a_46 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 46/140
xr2a_u46 r2a_46 r2a_47 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 47/140
xr2a_u47 r2a_47 r2a_48 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 48/140
xr2a_u48 r2a_48 r2a_49 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 49/140
xr2a_u49 r2a_49 r2a_50 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 50/140
xr2a_u50 r2a_50 r2a_51 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 51/140
xr2a_u51 r2a_51 r2a_52 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 52/140
xr2a_u52 r2a_52 r2a_53 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 53/140
xr2a_u53 r2a_53 r2a_54 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 54/140
xr2a_u54 r2a_54 r2a_55 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 55/140
xr2a_u55 r2a_55 r2a_56 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 56/140
xr2a_u56 r2a_56 r2a_57 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 57/140
xr2a_u57 r2a_57 r2a_58 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 58/140
xr2a_u58 r2a_58 r2a_59 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 59/140
xr2a_u59 r2a_59 r2a_60 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 60/140
xr2a_u60 r2a_60 r2a_61 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 61/140
xr2a_u61 r2a_61 r2a_62 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 62/140
xr2a_u62 r2a_62 r2a_63 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 63/140
xr2a_u63 r2a_63 r2a_64 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 64/140
xr2a_u64 r2a_64 r2a_65 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 65/140
xr2a_u65 r2a_65 r2a_66 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 66/140
xr2a_u66 r2a_66 r2a_67 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 67/140
xr2a_u67 r2a_67 r2a_68 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 68/140
xr2a_u68 r2a_68 r2a_69 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 69/140
xr2a_u69 r2a_69 r2a_70 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 70/140
xr2a_u70 r2a_70 r2a_71 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 71/140
xr2a_u71 r2a_71 r2a_72 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 72/140
xr2a_u72 r2a_72 r2a_73 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 73/140
xr2a_u73 r2a_73 r2a_74 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 74/140
xr2a_u74 r2a_74 r2a_75 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 75/140
xr2a_u75 r2a_75 r2a_76 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 76/140
xr2a_u76 r2a_76 r2a_77 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 77/140
xr2a_u77 r2a_77 r2a_78 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 78/140
xr2a_u78 r2a_78 r2a_79 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 79/140
xr2a_u79 r2a_79 r2a_80 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 80/140
xr2a_u80 r2a_80 r2a_81 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 81/140
xr2a_u81 r2a_81 r2a_82 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 82/140
xr2a_u82 r2a_82 r2a_83 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 83/140
xr2a_u83 r2a_83 r2a_84 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 84/140
xr2a_u84 r2a_84 r2a_85 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 85/140
xr2a_u85 r2a_85 r2a_86 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 86/140
xr2a_u86 r2a_86 r2a_87 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 87/140
xr2a_u87 r2a_87 r2a_88 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 88/140
xr2a_u88 r2a_88 r2a_89 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 89/140
xr2a_u89 r2a_89 r2a_90 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 90/140
xr2a_u90 r2a_90 r2a_91 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 91/140
xr2a_u91 r2a_91 r2a_92 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 92/140
xr2a_u92 r2a_92 r2a_93 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 93/140
xr2a_u93 r2a_93 r2a_94 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 94/140
xr2a_u94 r2a_94 r2a_95 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 95/140
xr2a_u95 r2a_95 r2a_96 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 96/140
xr2a_u96 r2a_96 r2a_97 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 97/140
xr2a_u97 r2a_97 r2a_98 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 98/140
xr2a_u98 r2a_98 r2a_99 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 99/140
xr2a_u99 r2a_99 r2a_100 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 100/140
xr2a_u100 r2a_100 r2a_101 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 101/140
xr2a_u101 r2a_101 r2a_102 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 102/140
xr2a_u102 r2a_102 r2a_103 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 103/140
xr2a_u103 r2a_103 r2a_104 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 104/140
xr2a_u104 r2a_104 r2a_105 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 105/140
xr2a_u105 r2a_105 r2a_106 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 106/140
xr2a_u106 r2a_106 r2a_107 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 107/140
xr2a_u107 r2a_107 r2a_108 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 108/140
xr2a_u108 r2a_108 r2a_109 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 109/140
xr2a_u109 r2a_109 r2a_110 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 110/140
xr2a_u110 r2a_110 r2a_111 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 111/140
xr2a_u111 r2a_111 r2a_112 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 112/140
xr2a_u112 r2a_112 r2a_113 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 113/140
xr2a_u113 r2a_113 r2a_114 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 114/140
xr2a_u114 r2a_114 r2a_115 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 115/140
xr2a_u115 r2a_115 r2a_116 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 116/140
xr2a_u116 r2a_116 r2a_117 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 117/140
xr2a_u117 r2a_117 r2a_118 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 118/140
xr2a_u118 r2a_118 r2a_119 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 119/140
xr2a_u119 r2a_119 r2a_120 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 120/140
xr2a_u120 r2a_120 r2a_121 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 121/140
xr2a_u121 r2a_121 r2a_122 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 122/140
xr2a_u122 r2a_122 r2a_123 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 123/140
xr2a_u123 r2a_123 r2a_124 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 124/140
xr2a_u124 r2a_124 r2a_125 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 125/140
xr2a_u125 r2a_125 r2a_126 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 126/140
xr2a_u126 r2a_126 r2a_127 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 127/140
xr2a_u127 r2a_127 r2a_128 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 128/140
xr2a_u128 r2a_128 r2a_129 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 129/140
xr2a_u129 r2a_129 r2a_130 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 130/140
xr2a_u130 r2a_130 r2a_131 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 131/140
xr2a_u131 r2a_131 r2a_132 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 132/140
xr2a_u132 r2a_132 r2a_133 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 133/140
xr2a_u133 r2a_133 r2a_134 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 134/140
xr2a_u134 r2a_134 r2a_135 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 135/140
xr2a_u135 r2a_135 r2a_136 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 136/140
xr2a_u136 r2a_136 r2a_137 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 137/140
xr2a_u137 r2a_137 r2a_138 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 138/140
xr2a_u138 r2a_138 r2a_139 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 139/140
xr2a_u139 r2a_139 SAI VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2a unit 140/140
xr2b_u0 VBG r2b_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 1/140
xr2b_u1 r2b_1 r2b_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 2/140
xr2b_u2 r2b_2 r2b_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 3/140
xr2b_u3 r2b_3 r2b_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 4/140
xr2b_u4 r2b_4 r2b_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 5/140
xr2b_u5 r2b_5 r2b_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 6/140
xr2b_u6 r2b_6 r2b_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 7/140
xr2b_u7 r2b_7 r2b_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 8/140
xr2b_u8 r2b_8 r2b_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 9/140
xr2b_u9 r2b_9 r2b_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 10/140
xr2b_u10 r2b_10 r2b_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 11/140
xr2b_u11 r2b_11 r2b_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 12/140
xr2b_u12 r2b_12 r2b_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 13/140
xr2b_u13 r2b_13 r2b_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 14/140
xr2b_u14 r2b_14 r2b_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 15/140
xr2b_u15 r2b_15 r2b_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 16/140
xr2b_u16 r2b_16 r2b_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 17/140
xr2b_u17 r2b_17 r2b_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 18/140
xr2b_u18 r2b_18 r2b_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 19/140
xr2b_u19 r2b_19 r2b_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 20/140
xr2b_u20 r2b_20 r2b_21 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 21/140
xr2b_u21 r2b_21 r2b_22 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 22/140
xr2b_u22 r2b_22 r2b_23 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 23/140
xr2b_u23 r2b_23 r2b_24 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 24/140
xr2b_u24 r2b_24 r2b_25 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 25/140
xr2b_u25 r2b_25 r2b_26 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 26/140
xr2b_u26 r2b_26 r2b_27 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 27/140
xr2b_u27 r2b_27 r2b_28 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 28/140
xr2b_u28 r2b_28 r2b_29 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 29/140
xr2b_u29 r2b_29 r2b_30 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 30/140
xr2b_u30 r2b_30 r2b_31 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 31/140
xr2b_u31 r2b_31 r2b_32 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 32/140
xr2b_u32 r2b_32 r2b_33 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 33/140
xr2b_u33 r2b_33 r2b_34 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 34/140
xr2b_u34 r2b_34 r2b_35 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 35/140
xr2b_u35 r2b_35 r2b_36 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 36/140
xr2b_u36 r2b_36 r2b_37 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 37/140
xr2b_u37 r2b_37 r2b_38 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 38/140
xr2b_u38 r2b_38 r2b_39 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 39/140
xr2b_u39 r2b_39 r2b_40 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 40/140
xr2b_u40 r2b_40 r2b_41 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 41/140
xr2b_u41 r2b_41 r2b_42 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 42/140
xr2b_u42 r2b_42 r2b_43 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 43/140
xr2b_u43 r2b_43 r2b_44 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 44/140
xr2b_u44 r2b_44 r2b_45 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 45/140
xr2b_u45 r2b_45 r2b_46 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 46/140
xr2b_u46 r2b_46 r2b_47 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 47/140
xr2b_u47 r2b_47 r2b_48 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 48/140
xr2b_u48 r2b_48 r2b_49 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 49/140
xr2b_u49 r2b_49 r2b_50 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 50/140
xr2b_u50 r2b_50 r2b_51 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 51/140
xr2b_u51 r2b_51 r2b_52 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 52/140
xr2b_u52 r2b_52 r2b_53 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 53/140
xr2b_u53 r2b_53 r2b_54 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 54/140
xr2b_u54 r2b_54 r2b_55 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 55/140
xr2b_u55 r2b_55 r2b_56 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 56/140
xr2b_u56 r2b_56 r2b_57 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 57/140
xr2b_u57 r2b_57 r2b_58 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 58/140
xr2b_u58 r2b_58 r2b_59 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 59/140
xr2b_u59 r2b_59 r2b_60 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 60/140
xr2b_u60 r2b_60 r2b_61 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 61/140
xr2b_u61 r2b_61 r2b_62 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 62/140
xr2b_u62 r2b_62 r2b_63 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 63/140
xr2b_u63 r2b_63 r2b_64 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 64/140
xr2b_u64 r2b_64 r2b_65 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 65/140
xr2b_u65 r2b_65 r2b_66 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 66/140
xr2b_u66 r2b_66 r2b_67 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 67/140
xr2b_u67 r2b_67 r2b_68 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 68/140
xr2b_u68 r2b_68 r2b_69 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 69/140
xr2b_u69 r2b_69 r2b_70 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 70/140
xr2b_u70 r2b_70 r2b_71 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 71/140
xr2b_u71 r2b_71 r2b_72 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 72/140
xr2b_u72 r2b_72 r2b_73 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 73/140
xr2b_u73 r2b_73 r2b_74 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 74/140
xr2b_u74 r2b_74 r2b_75 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 75/140
xr2b_u75 r2b_75 r2b_76 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 76/140
xr2b_u76 r2b_76 r2b_77 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 77/140
xr2b_u77 r2b_77 r2b_78 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 78/140
xr2b_u78 r2b_78 r2b_79 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 79/140
xr2b_u79 r2b_79 r2b_80 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 80/140
xr2b_u80 r2b_80 r2b_81 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 81/140
xr2b_u81 r2b_81 r2b_82 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 82/140
xr2b_u82 r2b_82 r2b_83 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 83/140
xr2b_u83 r2b_83 r2b_84 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 84/140
xr2b_u84 r2b_84 r2b_85 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 85/140
xr2b_u85 r2b_85 r2b_86 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 86/140
xr2b_u86 r2b_86 r2b_87 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 87/140
xr2b_u87 r2b_87 r2b_88 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 88/140
xr2b_u88 r2b_88 r2b_89 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 89/140
xr2b_u89 r2b_89 r2b_90 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 90/140
xr2b_u90 r2b_90 r2b_91 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 91/140
xr2b_u91 r2b_91 r2b_92 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 92/140
xr2b_u92 r2b_92 r2b_93 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 93/140
xr2b_u93 r2b_93 r2b_94 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 94/140
xr2b_u94 r2b_94 r2b_95 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 95/140
xr2b_u95 r2b_95 r2b_96 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 96/140
xr2b_u96 r2b_96 r2b_97 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 97/140
xr2b_u97 r2b_97 r2b_98 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 98/140
xr2b_u98 r2b_98 r2b_99 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 99/140
xr2b_u99 r2b_99 r2b_100 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 100/140
xr2b_u100 r2b_100 r2b_101 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 101/140
xr2b_u101 r2b_101 r2b_102 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 102/140
xr2b_u102 r2b_102 r2b_103 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 103/140
xr2b_u103 r2b_103 r2b_104 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 104/140
xr2b_u104 r2b_104 r2b_105 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 105/140
xr2b_u105 r2b_105 r2b_106 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 106/140
xr2b_u106 r2b_106 r2b_107 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 107/140
xr2b_u107 r2b_107 r2b_108 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 108/140
xr2b_u108 r2b_108 r2b_109 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 109/140
xr2b_u109 r2b_109 r2b_110 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 110/140
xr2b_u110 r2b_110 r2b_111 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 111/140
xr2b_u111 r2b_111 r2b_112 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 112/140
xr2b_u112 r2b_112 r2b_113 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 113/140
xr2b_u113 r2b_113 r2b_114 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 114/140
xr2b_u114 r2b_114 r2b_115 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 115/140
xr2b_u115 r2b_115 r2b_116 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 116/140
xr2b_u116 r2b_116 r2b_117 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 117/140
xr2b_u117 r2b_117 r2b_118 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 118/140
xr2b_u118 r2b_118 r2b_119 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 119/140
xr2b_u119 r2b_119 r2b_120 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 120/140
xr2b_u120 r2b_120 r2b_121 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 121/140
xr2b_u121 r2b_121 r2b_122 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 122/140
xr2b_u122 r2b_122 r2b_123 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 123/140
xr2b_u123 r2b_123 r2b_124 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 124/140
xr2b_u124 r2b_124 r2b_125 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 125/140
xr2b_u125 r2b_125 r2b_126 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 126/140
xr2b_u126 r2b_126 r2b_127 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 127/140
xr2b_u127 r2b_127 r2b_128 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 128/140
xr2b_u128 r2b_128 r2b_129 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 129/140
xr2b_u129 r2b_129 r2b_130 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 130/140
xr2b_u130 r2b_130 r2b_131 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 131/140
xr2b_u131 r2b_131 r2b_132 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 132/140
xr2b_u132 r2b_132 r2b_133 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 133/140
xr2b_u133 r2b_133 r2b_134 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 134/140
xr2b_u134 r2b_134 r2b_135 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 135/140
xr2b_u135 r2b_135 r2b_136 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 136/140
xr2b_u136 r2b_136 r2b_137 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 137/140
xr2b_u137 r2b_137 r2b_138 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 138/140
xr2b_u138 r2b_138 r2b_139 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 139/140
xr2b_u139 r2b_139 TTOP VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R2b unit 140/140
* R1: 15 units, plus the part of the trim network below the tap.
xr1_u0 TBOT r1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 1/15
xr1_u1 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 2/15
xr1_u2 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 3/15
xr1_u3 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 4/15
xr1_u4 r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 5/15
xr1_u5 r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 6/15
xr1_u6 r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 7/15
xr1_u7 r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 8/15
xr1_u8 r1_8 r1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 9/15
xr1_u9 r1_9 r1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 10/15
xr1_u10 r1_10 r1_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 11/15
xr1_u11 r1_11 r1_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 12/15
xr1_u12 r1_12 r1_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 13/15
xr1_u13 r1_13 r1_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 14/15
xr1_u14 r1_14 E2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R1 unit 15/15
* Q1: four pnp_05v5 W3p40L3p40 units in parallel, diode (base and collector = substrate to VSS). Four, not one
* (review R17): the kit ties each unit's XTI to its Is mismatch (xti = 5*(1 + mm_is)), which bends VREF(T) in a
* way one PTAT trim cannot remove; Q1's error enters VREF with the whole gain 1 + G (G = VREF's PTAT part over
* dVbe, about 11) and Q2's with G averaged over its units, so Q1 sets most of it, and four units halve Q1's share
* (bench tilt, figures above). More units at the same leg currents lower the current density, which adds some
* curvature (the bow above, 5.39 mV; 4.06 mV with one unit, the same bench on the core of 904ea49). Each unit
* is its own instance.
xq1_0 VSS VSS SAI sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1 unit 1/4, a quarter of the leg current
xq1_1 VSS VSS SAI sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1 unit 2/4, a quarter of the leg current
xq1_2 VSS VSS SAI sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1 unit 3/4, a quarter of the leg current
xq1_3 VSS VSS SAI sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1 unit 4/4, a quarter of the leg current
* Q2: 36 units in parallel, 1:9 against Q1, each its own instance. 1:9 rather than 1:8: at a quarter of the old
* current density Vbe is Vt*ln 4 lower, and G*Vt*ln(9/8) more PTAT restores most of it, so the resistors stay
* as they were; the trim cell's taps took up the rest (code 32 at the trim target).
xq2_0 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 1/36, dVbe = Vt*ln 9
xq2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 2/36, dVbe = Vt*ln 9
xq2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 3/36, dVbe = Vt*ln 9
xq2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 4/36, dVbe = Vt*ln 9
xq2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 5/36, dVbe = Vt*ln 9
xq2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 6/36, dVbe = Vt*ln 9
xq2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 7/36, dVbe = Vt*ln 9
xq2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 8/36, dVbe = Vt*ln 9
xq2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 9/36, dVbe = Vt*ln 9
xq2_9 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 10/36, dVbe = Vt*ln 9
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 11/36, dVbe = Vt*ln 9
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 12/36, dVbe = Vt*ln 9
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 13/36, dVbe = Vt*ln 9
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 14/36, dVbe = Vt*ln 9
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 15/36, dVbe = Vt*ln 9
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 16/36, dVbe = Vt*ln 9
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 17/36, dVbe = Vt*ln 9
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 18/36, dVbe = Vt*ln 9
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 19/36, dVbe = Vt*ln 9
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 20/36, dVbe = Vt*ln 9
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 21/36, dVbe = Vt*ln 9
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 22/36, dVbe = Vt*ln 9
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 23/36, dVbe = Vt*ln 9
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 24/36, dVbe = Vt*ln 9
xq2_24 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 25/36, dVbe = Vt*ln 9
xq2_25 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 26/36, dVbe = Vt*ln 9
xq2_26 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 27/36, dVbe = Vt*ln 9
xq2_27 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 28/36, dVbe = Vt*ln 9
xq2_28 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 29/36, dVbe = Vt*ln 9
xq2_29 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 30/36, dVbe = Vt*ln 9
xq2_30 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 31/36, dVbe = Vt*ln 9
xq2_31 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 32/36, dVbe = Vt*ln 9
xq2_32 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 33/36, dVbe = Vt*ln 9
xq2_33 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 34/36, dVbe = Vt*ln 9
xq2_34 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 35/36, dVbe = Vt*ln 9
xq2_35 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2 unit 36/36, dVbe = Vt*ln 9
* R5: replica source resistance in series with SA (30 units); it carries no DC current. SB sees R1 and Q2 (and
* R2b) through the string and six series tree gates, SA only Q1's 1/gm (Vt over the leg current): R5 brings SA's
* source impedance into the range SB's spans over the codes, so both chopper inputs see alike impedances (design
* review R5). R5 is poly like R1, R2 and the string, so it tracks their process and temperature; it does not
* track the gates' on-resistance, which is higher at ss and cold and lower at ff and hot.
xr5_u0 SAI r5_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 1/30
xr5_u1 r5_1 r5_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 2/30
xr5_u2 r5_2 r5_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 3/30
xr5_u3 r5_3 r5_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 4/30
xr5_u4 r5_4 r5_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 5/30
xr5_u5 r5_5 r5_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 6/30
xr5_u6 r5_6 r5_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 7/30
xr5_u7 r5_7 r5_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 8/30
xr5_u8 r5_8 r5_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 9/30
xr5_u9 r5_9 r5_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 10/30
xr5_u10 r5_10 r5_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 11/30
xr5_u11 r5_11 r5_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 12/30
xr5_u12 r5_12 r5_13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 13/30
xr5_u13 r5_13 r5_14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 14/30
xr5_u14 r5_14 r5_15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 15/30
xr5_u15 r5_15 r5_16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 16/30
xr5_u16 r5_16 r5_17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 17/30
xr5_u17 r5_17 r5_18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 18/30
xr5_u18 r5_18 r5_19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 19/30
xr5_u19 r5_19 r5_20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 20/30
xr5_u20 r5_20 r5_21 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 21/30
xr5_u21 r5_21 r5_22 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 22/30
xr5_u22 r5_22 r5_23 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 23/30
xr5_u23 r5_23 r5_24 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 24/30
xr5_u24 r5_24 r5_25 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 25/30
xr5_u25 r5_25 r5_26 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 26/30
xr5_u26 r5_26 r5_27 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 27/30
xr5_u27 r5_27 r5_28 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 28/30
xr5_u28 r5_28 r5_29 VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 29/30
xr5_u29 r5_29 SA VSS sky130_fd_pr__res_high_po w=1.41 l=4.545 $ R5 unit 30/30
.ends tunref_core
