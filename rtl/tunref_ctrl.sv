// tunref_ctrl: control logic of TUNREF (step 3). sky130_fd_sc_hd, synthesised and placed by the ORFS flow in flow/.
//
// It holds the 6-bit trim word T[5:0] of the reference, written through a write-only 3-wire serial port, and
// raises READY once the reference has started and chopped cleanly for a while.
//
// Clocks. CLK is the reference's own 200 kHz clock. The clock generator (spice/tunref_clkgen.spice) toggles the
// chop state C on CLK rising edges (PH1 high with C) and swaps the notch on each CLK falling edge with C high: a
// "notch edge". Each notch window is one chopping period (two CLK periods) from one notch edge to the next, also
// while NT holds every notch switch closed (the clock generator's notch state keeps toggling behind its NT override,
// and the notch is released on a notch edge). So every CLK-domain register here is clocked on CLK's FALLING edge:
// T loads exactly on a notch edge, inside the clock generator's ~20 ns notch dead time, and PH1 (which changes
// within ~25 ns after CLK rises) is sampled half a CLK period after it settled. SCK is the serial port's clock; the
// two domains meet in one toggle synchroniser (see the crossing below).
//
// Trim rule: a written word waits in a shadow register and is loaded into T only on a notch edge, so a write never
// changes T inside a window (each notch capacitor integrates a whole window at one code). While NT is high the word
// loads at the next notch edge too: the notch is then closed, and the loop settles at the new code during start-up.
//
// Ready rule: READY rises once RSTN, NT and LOSC are all low (released through a two-stage synchroniser) and then
// READY_PERIODS clean chopping periods have passed: notch edges each preceded, at the CLK falling edge before, by
// PH1 low, i.e. the chopper really turned: 8.5 to 9.5 chopping periods (85 to 95 us at 200 kHz) after the last of
// them was released, for READY_PERIODS = 8. RSTN low, NT high or LOSC high clear READY at once, asynchronously,
// with no CLK edge needed. Why eight periods: a ripple window that held the notch's release after NT falls (near
// 140 us at tt) read 0.31 mV peak to peak, and the benches' windows, from 200 us, 60 us after it, meet the ripple row
// (doc/design-notes.md, "A window that caught the notch's release"); READY comes 75 us or more after that release
// (the release is on the first notch edge after NT falls, within 10 us).
//
// LOSC: the flag of the missing-clock detector, TUNREF's HOLD pin, high while CLK is missing and the reference's
// clock generator holds the loop. Since CLK is the clock that is missing, no
// clocked path could lower READY: LOSC enters the same asynchronous clear as NT, so READY falls within gate delays,
// and rises again only READY_PERIODS clean chopping periods after LOSC has fallen and CLK runs. The trim logic just
// stops with CLK and loads nothing while LOSC is high (the chopper, and PH1, stand still in the hold): a pending
// word waits in the shadow register until LOSC has fallen.
//
// Serial frame (SPI mode 0, write only): CSN low, then 8 bits on SDI, MSB first, sampled on SCK rising edges:
// bits 7:6 = 2'b10 (the write-trim command; any other value drops the frame), bits 5:0 = the trim word. The frame
// is taken at its 8th SCK rising edge; a frame of fewer than 8 bits is dropped when CSN rises, bits after the 8th
// are ignored. Frames during reset are dropped: the port's registers are held in reset while RSTN is low, so of a
// frame that spans RSTN's rise only the bits after it count (8 of them would make a frame).
// Limits (datasheet): SCK up to 1 MHz (constrained at 2 MHz in flow/constraint.sdc); SDI set up 100 ns before SCK
// rises and held 100 ns after; CSN falls 250 ns before the first SCK rise and rises 250 ns after the last; two
// frames' 8th SCK edges at least 4 CLK periods (20 us) apart, so that the CLK domain has taken the first word
// before the second overwrites it (the crossing below).
//
// Reset: RSTN low (asynchronous, active low, from the power-on reset) sets T to 32 (the centre code), clears READY
// and drops any word not yet loaded.

`timescale 1ns / 1ps
`default_nettype none

module tunref_ctrl #(
    parameter int unsigned READY_PERIODS = 8  // chopping periods (10 us each) from the clear's release to READY
) (
    input  wire       clk,    // CLK, 200 kHz, the reference's clock
    input  wire       rst_n,  // RSTN, asynchronous reset, active low
    input  wire       nt,     // NT from tunref_bias: high during start-up (asynchronous to CLK)
    input  wire       losc,   // missing-clock detector's flag (TUNREF's HOLD pin), high while CLK is missing
    input  wire       ph1,    // PH1 from tunref_clkgen: the chop state C (high: straight), changes after CLK rises
    input  wire       sck,    // serial clock, up to 1 MHz, idle low
    input  wire       csn,    // serial frame select, active low, idle high
    input  wire       sdi,    // serial data, MSB first, sampled on SCK rising edges
    output wire [5:0] t,      // trim word to tunref_trim T5..T0: unsigned, VREF rising with the code
    output wire       ready   // READY: the reference has started and chopped cleanly for READY_PERIODS periods
);

  localparam logic [5:0] T_RESET = 6'd32;  // the centre code: VREF near 1.25 V untrimmed
  localparam logic [1:0] CMD_WRITE = 2'b10;  // the only command: write the trim word
  localparam int unsigned CW = $clog2(READY_PERIODS + 1);  // width of the ready counter
  localparam logic [CW-1:0] CNT_DONE = CW'(READY_PERIODS);

  // ---------------------------------------------------------------------------------------------------------------
  // SCK domain: the serial port.
  // The bit counter and the shift register are cleared while CSN is high (between frames) or RSTN is low, so a
  // frame always starts from bit 0 and nothing clocked during reset survives it.
  wire       frame_rst_n = rst_n & ~csn;
  logic [3:0] bitcnt;  // bits taken in this frame; stops at 8, so bits after the 8th are ignored
  logic [6:0] shreg;   // the frame's first 7 bits (command and T5..T1); the 8th (T0) comes from SDI at the commit
  always_ff @(posedge sck or negedge frame_rst_n) begin
    if (!frame_rst_n) begin
      bitcnt <= 4'd0;
      shreg  <= 7'd0;
    end else if (bitcnt != 4'd8) begin
      bitcnt <= bitcnt + 4'd1;
      shreg  <= {shreg[5:0], sdi};
    end
  end

  // The commit: on the 8th SCK edge of a frame whose command is a write, the word goes to word_s and tog_s
  // toggles. Both are reset by RSTN only (not by CSN), so that they hold between frames while the CLK domain,
  // up to 3 CLK periods later, takes the word. word_s changes only at a commit, together with tog_s: when the
  // CLK domain sees tog_s change, word_s has been still since, and stays so until the next commit (20 us apart).
  wire        commit = (bitcnt == 4'd7) && (shreg[6:5] == CMD_WRITE);
  logic [5:0] word_s;  // the last word written, held for the CLK domain
  logic       tog_s;   // toggles once for each word written: the one signal that crosses into the CLK domain
  always_ff @(posedge sck or negedge rst_n) begin
    if (!rst_n) begin
      word_s <= T_RESET;
      tog_s  <= 1'b0;
    end else if (commit) begin
      word_s <= {shreg[4:0], sdi};
      tog_s  <= ~tog_s;
    end
  end

  // ---------------------------------------------------------------------------------------------------------------
  // CLK domain (falling edges).
  // Reset synchroniser: RSTN clears the CLK domain at once; its release reaches the registers two CLK falling edges
  // later, on an edge, so that no register leaves reset in a different cycle from another (recovery time).
  logic [1:0] rsync;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  end
  wire rst_c_n = rsync[1];

  // Ready's clear: RSTN low, NT high or LOSC high clear this synchroniser, hence the ready counter and READY,
  // asynchronously (no CLK edge needed: CLK may be the missing clock). Its release is synchronised like the reset.
  wire        run_n = rst_n & ~nt & ~losc;
  logic [1:0] csync;
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) csync <= 2'b00;
    else        csync <= {csync[0], 1'b1};
  end
  wire run_c_n = csync[1];

  // The crossing from SCK: two flip-flops against metastability on tog_s, and a third that remembers the last
  // value taken, so that a change of tog_s is seen once, as one new word.
  logic [2:0] tsync;
  always_ff @(negedge clk or negedge rst_c_n) begin
    if (!rst_c_n) tsync <= 3'b000;
    else          tsync <= {tsync[1:0], tog_s};
  end
  wire new_word = tsync[2] ^ tsync[1];

  // PH1 as sampled at the last CLK falling edge: PH1 is made from CLK's rising edge by the clock generator, so it
  // is stable at every falling edge and needs no synchroniser (a timed input in flow/constraint.sdc).
  logic ph1_q;
  always_ff @(negedge clk or negedge rst_c_n) begin
    if (!rst_c_n) ph1_q <= 1'b0;
    else          ph1_q <= ph1;
  end
  wire notch_edge = ph1;               // this falling edge swaps the notch: a window ends and the next begins
  wire clean_period = ph1 & ~ph1_q;    // ... and the chopper was crossed at the falling edge before: it turned

  // Loads wait while LOSC is high and for two CLK falling edges after it falls. While the local oscillator runs
  // the clock generator (the fallback, not built yet), PH1 follows the oscillator, not CLK, and may change right
  // at a CLK falling edge, where a load could take some bits of the new word and not others. The pending word
  // stays in shadow and loads on the first notch edge after.
  wire        hold_n = rst_n & ~losc;
  logic [1:0] lsync;
  always_ff @(negedge clk or negedge hold_n) begin
    if (!hold_n) lsync <= 2'b00;
    else         lsync <= {lsync[0], 1'b1};
  end
  wire load_ok = lsync[1];

  // Shadow and T. A new word waits in shadow until a notch edge, where T takes it. T takes shadow at every notch
  // edge (unless loads wait, above), so T can change on notch edges only. A word that arrives on a notch edge
  // loads on the next one (on its own edge T takes shadow's old value).
  logic [5:0] shadow;  // the last word taken from the serial port
  logic [5:0] t_q;     // the trim word itself; a register, so T never glitches
  always_ff @(negedge clk or negedge rst_c_n) begin
    if (!rst_c_n) begin
      shadow <= T_RESET;
      t_q    <= T_RESET;
    end else begin
      if (new_word)   shadow <= word_s;
      if (notch_edge && load_ok) t_q <= shadow;
    end
  end
  assign t = t_q;

  // Ready: counts clean chopping periods from the clear's release, stops at READY_PERIODS, and READY is its
  // register, cleared with it (asynchronously by RSTN, NT or LOSC through csync).
  logic [CW-1:0] cnt;
  logic          ready_q;
  always_ff @(negedge clk or negedge run_c_n) begin
    if (!run_c_n) begin
      cnt     <= '0;
      ready_q <= 1'b0;
    end else begin
      if (clean_period && cnt != CNT_DONE) cnt <= cnt + 1'b1;
      ready_q <= (cnt == CNT_DONE);
    end
  end
  assign ready = ready_q;

endmodule

`default_nettype wire
