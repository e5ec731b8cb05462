* Bench fixture shared by TUNREF's transient decks (bench side only, never in the product).
* The trim code, the 200 kHz clock following the supply, and the 10 pF load. Each deck gives its own supply
* source VSUP on node vdd (a ramp from 0, so every transient starts from a defined, all-zero state: uic).
* Parameters: code (0..63, default 32 = mid range).
.param code=32
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
* CLK: a 0/1 square at f_clk with 0.2 ns edges (a logic clock), scaled by the supply so that it follows VDD
* during the ramp. No time-step guards: the latch flip of the first cut is numeric, and with Gear integration and
* these edges the six mismatch samples that had flipped ran clean without guards (design notes, "What flipped
* the latch"); the fight-free latches stay pending.
vclkn clkn 0 pulse(0 1 {0.5/f_clk} 0.2n 0.2n {0.5/f_clk-0.2n} {1/f_clk})
bclk clk 0 v=v(vdd)*v(clkn)
bt0 t0 0 v=v(vdd)*{b0}
bt1 t1 0 v=v(vdd)*{b1}
bt2 t2 0 v=v(vdd)*{b2}
bt3 t3 0 v=v(vdd)*{b3}
bt4 t4 0 v=v(vdd)*{b4}
bt5 t5 0 v=v(vdd)*{b5}
