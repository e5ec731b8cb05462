# Timing constraints of tunref_ctrl (rtl/tunref_ctrl.sv) for the ORFS flow in flow/config.mk. Units: ns, pF.
current_design tunref_ctrl

# CLK: 200 kHz (5000 ns) in use. Constrained at 1000 ns, five times faster, as margin for a CLK faster than its
# nominal and for the local oscillator of the missing-clock fallback (not built yet), whose frequency will spread
# with process and temperature. Every CLK-domain register is clocked on the falling edge (the RTL's header).
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# SCK: up to 1 MHz in the datasheet, constrained at 2 MHz (500 ns) for margin.
set sck_period 500.0
create_clock -name sck -period $sck_period [get_ports sck]

# The two clocks are unrelated: the crossing is a toggle through a two-flip-flop synchroniser, with the word held
# still from before the toggle until after the CLK domain has taken it (the RTL's crossing).
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sck]
# jitter and skew budget for setup; hold compares one edge with itself, so it gets only a small one
set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PH1 is made by the clock generator from CLK's rising edge (the chop state) and settles within about 25 ns (its
# non-overlap); it is sampled on CLK's falling edge. 50 ns at most, 0 at least, after CLK rises.
set_input_delay -clock clk -max 50.0 [get_ports ph1]
set_input_delay -clock clk -min 0.0 [get_ports ph1]

# SDI: set up 100 ns before SCK rises and held 100 ns after it (the datasheet's limits).
set_input_delay -clock sck -max [expr {$sck_period - 100.0}] [get_ports sdi]
set_input_delay -clock sck -min 100.0 [get_ports sdi]
# CSN clears the port's counter and shift register (an asynchronous reset): it moves no earlier than 250 ns
# after an SCK rise and no later than 250 ns before the next (the datasheet's limits), for recovery and removal.
set_input_delay -clock sck -max [expr {$sck_period - 250.0}] [get_ports csn]
set_input_delay -clock sck -min 250.0 [get_ports csn]

# RSTN, NT and LOSC are asynchronous to both clocks: each clears registers at once and is released through a
# two-stage synchroniser on CLK (RSTN also clears the serial port, released while SCK is idle).
set_false_path -from [get_ports {rst_n nt losc}]

# Outputs. T[5:0] drives the trim cell's inverters and its transmission-gate tree (spice/tunref_trim.spice): gate
# area 106 um2 on T0 down to 3.5 um2 on T5, about 8.5 fF/um2 of gate oxide; READY goes to the radio's logic.
# Both are taken by no clock of this block: they must settle within half a CLK period of the falling edge.
set_load 0.90 [get_ports {t[0]}]
set_load 0.45 [get_ports {t[1]}]
set_load 0.23 [get_ports {t[2]}]
set_load 0.12 [get_ports {t[3]}]
set_load 0.06 [get_ports {t[4]}]
set_load 0.05 [get_ports {t[5]}]
set_load 0.05 [get_ports ready]
set_output_delay -clock clk 0.0 [get_ports {t[*] ready}]

# Inputs come from minimum-size CMOS drivers (the clock generator's and bias cell's outputs, the host's pads
# through a buffer): an inverter of sky130hd's size 2 stands in for them.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n nt losc ph1 sck csn sdi clk}]
