* Bench fixture shared by TUNREF's transient decks (bench side only, never in the product).
* The trim code and the 200 kHz clock, each through a source impedance and following the supply. Each deck gives
* its own supply source VSUP on node vdd (a ramp from 0, so every transient starts from a defined, all-zero state:
* uic), its 10 pF load, and saves v(hold) and v(clk) for the post script's hold check (design review R24).
* Parameters: code (0..63, default 32 = mid range).
.param code=32
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
* Bench clock (the specification: signals and clocks through a real source impedance with real edges): an
* ideal 0/1 pulse at f_clk with 2 ns edges, high for duty/f_clk between its 50% points, scaled by the supply so
* that it follows VDD during the ramp, then 1 kOhm in series into the CLK pin (a logic driver's output
* resistance). The trim code's pins T0..T5 likewise through 10 kOhm each (a register's output through a weak
* driver and its wire). Hazard: at trtol 20 a clock-generator latch can still flip numerically at a 2 ns edge
* (offset bench, mismatch sample 12 at tt, one chop toggle missed at 72.5 us; clean at trtol 7; design notes,
* "Benches: source impedance, wire loads and the crossings").
* Parameters: duty (CLK's high share, default 0.5).
.param duty=0.5
vclkn clkn 0 pulse(0 1 {0.5/f_clk} 2n 2n {duty/f_clk-2n} {1/f_clk})
bclk clks 0 v=v(vdd)*v(clkn)
rclk clks clk 1k
bt0 t0s 0 v=v(vdd)*{b0}
bt1 t1s 0 v=v(vdd)*{b1}
bt2 t2s 0 v=v(vdd)*{b2}
bt3 t3s 0 v=v(vdd)*{b3}
bt4 t4s 0 v=v(vdd)*{b4}
bt5 t5s 0 v=v(vdd)*{b5}
rt0 t0s t0 10k
rt1 t1s t1 10k
rt2 t2s t2 10k
rt3 t3s t3 10k
rt4 t4s t4 10k
rt5 t5s t5 10k
