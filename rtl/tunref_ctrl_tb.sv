// tunref_ctrl_tb: self-checking bench of rtl/tunref_ctrl.sv (Icarus Verilog 13, -g2012), run by tunref/logicbench.py.
//
// The clock generator is modelled as spice/tunref_clkgen.spice behaves: CLK rising toggles the chop state C, PH1
// follows C 25 ns later when it rises and 2 ns later when it falls (its non-overlap), and each CLK falling edge
// with C high is a notch edge (the notch swaps; a window ends and the next begins). The model keeps its own C,
// independent of the logic, from an arbitrary start (no reset, as the transistor cell).
//
// Each check prints one line "check NAME: PASS" or "check NAME: FAIL (what was seen)", and the bench ends with
// "failures: N" and "checks run: N". Monitors run throughout: T may change only at the instant of a notch edge,
// and READY may not be high while RSTN is low, NT is high or LOSC is high.

`timescale 1ns / 1ps
`default_nettype none

module tunref_ctrl_tb;
  localparam int READY_PERIODS = 8;
  localparam realtime TCLK = 5000.0;       // 200 kHz
  localparam realtime TCHOP = 2.0 * TCLK;  // one chopping period = one notch window
  localparam realtime TSCK = 1000.0;       // 1 MHz, the datasheet's limit

  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n = 1'b0, nt = 1'b1, losc = 1'b0;
  logic sck = 1'b0, csn = 1'b1, sdi = 1'b0;
  logic chop = 1'b1;  // the clock generator's chop state C, started high (any start is legal)
  logic ph1 = 1'b0;
  wire [5:0] t;
  wire ready;

  tunref_ctrl #(.READY_PERIODS(READY_PERIODS)) dut (
      .clk(clk), .rst_n(rst_n), .nt(nt), .losc(losc), .ph1(ph1),
      .sck(sck), .csn(csn), .sdi(sdi), .t(t), .ready(ready));

  // ---- clock generator model ----
  always #(TCLK / 2) if (clk_run) clk = ~clk;  // a stopped CLK stays where it was (low, as stopped here)
  logic chop_stuck = 1'b0;  // a fault of the clock generator: C stops toggling (CLK still runs)
  always @(posedge clk) if (!chop_stuck) chop <= #1 ~chop;
  always @(chop) ph1 <= #(chop ? 25 : 2) chop;
  realtime last_notch = -1.0;  // time of the last notch edge
  int notch_edges = 0;
  always @(negedge clk) if (chop) begin last_notch = $realtime; notch_edges++; end

  // ---- bookkeeping ----
  int failures = 0, checks = 0;
  task automatic check(input string name, input bit ok, input string why);
    checks++;
    if (ok) $display("check %s: PASS", name);
    else begin failures++; $display("check %s: FAIL (%s)", name, why); end
  endtask

  // ---- monitors ----
  int t_changes = 0, t_off_edge = 0;
  realtime t_last_change = -1.0;
  string t_off_note = "";
  always @(t) if (rst_n && !$isunknown(t)) begin  // RSTN's own setting of T is not a load
    t_changes++;
    t_last_change = $realtime;
    if ($realtime != last_notch) begin
      t_off_edge++;
      if (t_off_note == "") $sformat(t_off_note, "T went to %0d at %0.1f us, last notch edge at %0.1f us",
                                     t, $realtime / 1000.0, last_notch / 1000.0);
    end
  end
  int ready_bad = 0;
  string ready_note = "";
  always @(posedge ready) if (!rst_n || nt || losc) begin
    ready_bad++;
    if (ready_note == "") $sformat(ready_note, "READY rose at %0.1f us with a clear input active", $realtime / 1000.0);
  end
  always @(negedge rst_n or posedge nt or posedge losc) begin
    #0.001;  // 1 ps: the asynchronous clear has run through its two registers (zero delay in RTL)
    if (ready !== 1'b0) begin
      ready_bad++;
      if (ready_note == "") $sformat(ready_note, "READY still %b 1 ps after a clear input at %0.1f us", ready,
                                     $realtime / 1000.0);
    end
  end
  realtime ready_rose = -1.0, ready_fell = -1.0;
  always @(posedge ready) ready_rose = $realtime;
  always @(negedge ready) ready_fell = $realtime;

  // ---- serial port: SPI mode 0, SDI changes while SCK is low, MSB first ----
  realtime last_commit = -1.0;  // time of the last frame's 8th SCK rising edge
  task automatic frame(input logic [11:0] bits, input int n, input int in_reset_until = 0);
    csn = 1'b0;
    #(TSCK / 2);
    for (int i = n - 1; i >= 0; i--) begin
      sdi = bits[i];
      #(TSCK / 2) sck = 1'b1;
      if (n - 1 - i == 7) last_commit = $realtime;
      #(TSCK / 2) sck = 1'b0;
      if (in_reset_until > 0 && n - i == in_reset_until) rst_n = 1'b1;  // RSTN rises after this many bits
    end
    #(TSCK / 2) csn = 1'b1;
    sdi = 1'b0;
  endtask
  task automatic write(input logic [5:0] word);  // a well-formed write-trim frame: command 10, then T5..T0
    frame({4'b0, 2'b10, word}, 8);
  endtask

  // the first notch edge at or after time x, and a wait for it
  task automatic wait_notch_after(input realtime x);
    do @(negedge clk); while (!($realtime >= x && chop));
  endtask

  realtime t0, tl;
  int c0;
  bit all_ok;
  initial begin
    // ---------------- reset ----------------
    #1000;
    write(6'd5);  // a whole frame while RSTN is low: must not load
    check("reset_value", t == 6'd32 && ready == 1'b0, $sformatf("T %0d READY %b during reset", t, ready));
    #3000;
    // a frame that spans RSTN's rise: 4 bits during reset, 4 after, so no 8 bits after the rise
    frame({4'b0, 2'b10, 6'd7}, 8, 4);
    #(6 * TCHOP);
    check("write_during_reset_not_loaded", t == 6'd32 && t_changes == 0,
          $sformatf("T %0d after a frame written in reset", t));
    check("frame_across_reset_not_loaded", t == 6'd32, $sformatf("T %0d after a frame across RSTN's rise", t));

    // ---------------- a write while NT is high ----------------
    c0 = t_changes;
    write(6'd50);
    t0 = last_commit;
    #(8 * TCHOP);
    check("write_nt_high_loads", nt && t == 6'd50 && t_changes == c0 + 1,
          $sformatf("T %0d NT %b, %0d changes", t, nt, t_changes - c0));
    // the load came at the first notch edge after the CLK domain took the word (3 CLK falling edges at most)
    check("write_nt_high_on_first_window_edge", t_last_change - t0 > 0 && t_last_change - t0 <= 3 * TCLK + TCHOP,
          $sformatf("load %0.1f us after the frame's 8th SCK edge", (t_last_change - t0) / 1000.0));
    check("ready_low_while_nt", ready == 1'b0 && ready_rose < 0, "READY rose while NT was high");

    // ---------------- NT falls: READY after the count ----------------
    #3300;  // NT falls at no particular phase of CLK
    nt = 1'b0;
    t0 = $realtime;
    #((READY_PERIODS + 4) * TCHOP);
    check("ready_after_nt_and_count", ready && ready_rose - t0 > (READY_PERIODS + 0.5) * TCHOP &&
          ready_rose - t0 <= (READY_PERIODS + 1.5) * TCHOP,
          $sformatf("READY %b, rose %0.1f us after NT fell", ready, (ready_rose - t0) / 1000.0));
    $display("info: READY rose %0.1f us after NT fell", (ready_rose - t0) / 1000.0);

    // ---------------- normal writes, and malformed frames ----------------
    c0 = t_changes;
    ready_fell = -1.0;
    write(6'd17);
    t0 = last_commit;
    #(6 * TCHOP);
    check("normal_write_loads", t == 6'd17 && t_changes == c0 + 1 && t_last_change - t0 <= 3 * TCLK + TCHOP,
          $sformatf("T %0d, %0d changes, %0.1f us after the frame", t, t_changes - c0, (t_last_change - t0) / 1000.0));
    check("ready_holds_through_write", ready && ready_fell < 0, "READY fell during a write");
    frame({4'b0, 2'b01, 6'd3}, 8);  // wrong command
    #(4 * TCHOP);
    check("bad_command_dropped", t == 6'd17, $sformatf("T %0d after a frame with command 01", t));
    frame({5'b0, 2'b10, 5'd9}, 7);  // 7 bits only
    #(4 * TCHOP);
    check("short_frame_dropped", t == 6'd17, $sformatf("T %0d after a 7-bit frame", t));
    frame({2'b10, 6'd44, 4'b1111}, 12);  // 12 bits: the first 8 are the frame
    #(4 * TCHOP);
    check("long_frame_takes_first_8_bits", t == 6'd44, $sformatf("T %0d after a 12-bit frame", t));

    // a write whose word reaches the CLK domain right at a notch edge, and one just after: swept over a window
    // in 1 us steps of the frame's start, each must load on a notch edge (the monitor) and end in T
    begin : sweep
      all_ok = 1'b1;
      for (int k = 0; k < 10; k++) begin
        wait_notch_after($realtime);
        #(k * 1000.0 + 7.0);
        write(6'(20 + k));
        #(4 * TCHOP);
        if (t != 6'(20 + k)) all_ok = 1'b0;
      end
      check("writes_across_a_window_load", all_ok, $sformatf("T %0d at the end of the sweep", t));
    end

    // ---------------- CLK lost and regained ----------------
    c0 = t_changes;
    @(negedge clk);
    #1000 clk_run = 1'b0;  // CLK stops, low
    #20000 losc = 1'b1;    // the detector (not built yet) raises its flag 20 us later
    tl = $realtime;
    #0.001;
    check("ready_falls_on_losc_without_clk", ready == 1'b0 && ready_fell == tl,
          $sformatf("READY %b, fell at %0.3f us, LOSC rose at %0.3f us", ready, ready_fell / 1000.0, tl / 1000.0));
    write(6'd9);  // a write while CLK is missing: held until CLK returns
    #(60000);
    check("no_load_without_clk", t == 6'd29 && t_changes == c0, $sformatf("T %0d while CLK was stopped", t));
    clk_run = 1'b1;  // CLK returns; the detector lowers its flag 20 us later
    #20000;
    check("ready_low_while_losc", ready == 1'b0 && ready_bad == 0, "READY high while LOSC was high");
    check("no_load_while_losc", t == 6'd29 && t_changes == c0, $sformatf("T %0d while LOSC was high", t));
    losc = 1'b0;
    t0 = $realtime;
    #(4 * TCHOP);
    // the held word loads on the first notch edge after the two CLK falling edges that release the loads
    check("write_during_loss_loads_after_regain", t == 6'd9 && t_changes == c0 + 1 &&
          t_last_change - t0 <= 2 * TCLK + TCHOP,
          $sformatf("T %0d, %0d changes, %0.1f us after LOSC fell", t, t_changes - c0, (t_last_change - t0) / 1000.0));
    #(READY_PERIODS * TCHOP);
    check("ready_after_regain_and_count", ready && ready_rose - t0 > (READY_PERIODS + 0.5) * TCHOP &&
          ready_rose - t0 <= (READY_PERIODS + 1.5) * TCHOP,
          $sformatf("READY %b, rose %0.1f us after LOSC fell", ready, (ready_rose - t0) / 1000.0));
    $display("info: READY rose %0.1f us after LOSC fell", (ready_rose - t0) / 1000.0);

    // ---------------- NT again (the reference restarts), then RSTN in operation ----------------
    #3100 nt = 1'b1;
    tl = $realtime;
    #0.001;
    check("ready_falls_on_nt", ready == 1'b0 && ready_fell == tl, $sformatf("READY %b after NT rose", ready));
    // while NT is high the chopper sticks (C held high, CLK running): after NT falls, READY must wait for it
    @(negedge clk);
    wait (chop == 1'b1);
    chop_stuck = 1'b1;
    #(4 * TCHOP) nt = 1'b0;
    #((READY_PERIODS + 4) * TCHOP);
    check("ready_waits_for_a_turning_chopper", ready == 1'b0, "READY rose with the chop state stuck high");
    chop_stuck = 1'b0;
    t0 = $realtime;
    #((READY_PERIODS + 4) * TCHOP);
    check("ready_after_second_start", ready == 1'b1 && ready_rose - t0 <= (READY_PERIODS + 2) * TCHOP,
          $sformatf("READY %b, rose %0.1f us after the chopper turned again", ready, (ready_rose - t0) / 1000.0));
    #2200 rst_n = 1'b0;
    #0.001;
    check("reset_in_operation", t == 6'd32 && ready == 1'b0, $sformatf("T %0d READY %b after RSTN fell", t, ready));
    #(2 * TCHOP) rst_n = 1'b1;
    #(4 * TCHOP);

    // ---------------- monitors ----------------
    check("t_changes_on_notch_edges_only", t_off_edge == 0, t_off_note);
    check("ready_never_high_with_a_clear", ready_bad == 0, ready_note);
    check("notch_edges_seen", notch_edges > 60, $sformatf("%0d notch edges", notch_edges));
    $display("failures: %0d", failures);
    $display("checks run: %0d", checks);
    $finish;
  end

  // a stuck bench is a failure: the driver sees no summary
  initial begin
    #5ms;
    $display("bench timed out");
    $fatal(1);
  end
endmodule

`default_nettype wire
