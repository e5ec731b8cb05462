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
* CLK: a 0/1 square at f_clk, 0.2 ns edges (a logic clock; with 2 ns edges the first time step inside an edge
* was long enough for ngspice to flip a clock-generator latch numerically: design notes), scaled by the supply
* so that it follows VDD during the ramp.
vclkn clkn 0 pulse(0 1 {0.5/f_clk} 0.2n 0.2n {0.5/f_clk-0.2n} {1/f_clk})
bclk clk 0 v=v(vdd)*v(clkn)
* Time-step guards (bench only, drive nothing): pulse sources whose corners put breakpoints 0.5 to 16 ns after
* every CLK edge, so that ngspice takes short steps while the clock generator's latches switch. Without them a
* step of a nanosecond or more just after an edge let ngspice settle a latch in its other state in some mismatch
* samples (design notes, "A latch flipped numerically").
vbk0 bk0 0 pulse(0 1 {0.5/f_clk+0.5n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
vbk1 bk1 0 pulse(0 1 {0.5/f_clk+1n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
vbk2 bk2 0 pulse(0 1 {0.5/f_clk+2n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
vbk3 bk3 0 pulse(0 1 {0.5/f_clk+4n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
vbk4 bk4 0 pulse(0 1 {0.5/f_clk+8n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
vbk5 bk5 0 pulse(0 1 {0.5/f_clk+16n} 0.1n 0.1n {0.5/f_clk-0.1n} {1/f_clk})
rbk0 bk0 0 1meg
rbk1 bk1 0 1meg
rbk2 bk2 0 1meg
rbk3 bk3 0 1meg
rbk4 bk4 0 1meg
rbk5 bk5 0 1meg
bt0 t0 0 v=v(vdd)*{b0}
bt1 t1 0 v=v(vdd)*{b1}
bt2 t2 0 v=v(vdd)*{b2}
bt3 t3 0 v=v(vdd)*{b3}
bt4 t4 0 v=v(vdd)*{b4}
bt5 t5 0 v=v(vdd)*{b5}
