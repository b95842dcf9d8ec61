`timescale 1ns / 1ps
module sequencer_tb;

  logic        clk = 1'b0;
  logic        rstn;
  logic        ce;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  logic        hold_model = 1'b0;
  logic        force_open = 1'b0;      // hold low throughout, latches open
  logic        tie_low = 1'b0;         // set once the reset tests are done
`ifdef HOLD_TIED_LOW
  // latches never close after the reset tests, for the monitor's own test
  wire         hold = tie_low | force_open ? 1'b0 : hold_model;
`else
  wire         hold = force_open ? 1'b0 : hold_model;
`endif
  wire         rd_q, wr_q, bias_en;
  wire  [3:0]  a_l;
  wire  [15:0] d_l;

  int checks = 0;
  int failures = 0;
  int x_after_reset = 0;
  int runt_enables = 0;
  int unsigned seed = 32'd20250117;

  sequencer dut (
    .clk, .rstn, .ce, .we, .a, .d, .hold,
    .rd_q, .wr_q, .bias_en, .a_l, .d_l
  );

  // CLOCK AND HOLD
  // hold follows control_driver: up 0.3 ns after clk rises, down 2 ns after
  // clk falls.
  always #10 clk = ~clk;
  always @(posedge clk) hold_model <= #0.3 1'b1;
  always @(negedge clk) hold_model <= #2 1'b0;

  // ENABLE MONITOR
  // The qualifiers must never move while clk is high, except by a reset.
  always @(rd_q or wr_q or bias_en)
    if (clk === 1'b1 && rstn === 1'b1 && $time > 0) begin
      runt_enables++;
      $display("%0t: qualifier changed in the high phase (rd_q=%b wr_q=%b bias_en=%b)",
               $time, rd_q, wr_q, bias_en);
    end

  // CHECKS
  task automatic check(input string label, input logic e_ce, input logic e_we,
                       input logic [3:0] e_a, input logic [15:0] e_d);
    logic [21:0] seen;
    logic [21:0] want;
    seen = {rd_q, wr_q, bias_en, a_l, d_l[14:0]};
    want = {e_ce & ~e_we, e_ce & e_we, e_ce & ~e_we, e_a, e_d[14:0]};
    checks++;
    if ((^{rd_q, wr_q, bias_en, a_l, d_l}) === 1'bx) begin
      x_after_reset++;
      failures++;
      $display("%0t: %s: unknown output rd_q=%b wr_q=%b bias_en=%b a_l=%b d_l=%b",
               $time, label, rd_q, wr_q, bias_en, a_l, d_l);
    end else if (seen !== want || d_l[15] !== e_d[15]) begin
      failures++;
      $display("%0t: %s: rd_q=%b wr_q=%b bias_en=%b a_l=%h d_l=%h, expected %b %b %b %h %h",
               $time, label, rd_q, wr_q, bias_en, a_l, d_l,
               e_ce & ~e_we, e_ce & e_we, e_ce & ~e_we, e_a, e_d);
    end
  endtask

  task automatic apply(input logic n_ce, input logic n_we, input logic [3:0] n_a,
                       input logic [15:0] n_d);
    ce = n_ce;
    we = n_we;
    a = n_a;
    d = n_d;
  endtask

  // RESET RELEASE
  // Release rstn at a given fraction of the high phase. The synchronizer
  // lets go on hold's rise, so hold follows the clock here, and each check
  // after a falling edge comes 3 ns after hold has fallen, which covers the
  // unit delays of the latch and two gates in the gate netlist.
  task automatic release_test(input int percent);
    rstn = 1'b0;
    apply(1'b1, 1'b0, 4'ha, 16'h5a5a);
    repeat (2) @(posedge clk);
    #(10.0 * percent / 100.0) rstn = 1'b1;
    @(negedge clk);
    #5 check($sformatf("release %0d%%, after first falling edge", percent), 0, 0, 4'h0, 16'h0);
    @(posedge clk);
    #9.5 check($sformatf("release %0d%%, before second falling edge", percent), 0, 0, 4'h0, 16'h0);
    @(negedge clk);
    #5 check($sformatf("release %0d%%, after second falling edge", percent), 1, 0, 4'ha, 16'h5a5a);
  endtask

  logic [3:0]  next_a;
  logic [15:0] next_d;
  logic        next_ce, next_we;

  initial begin
    // RESET WITH UNKNOWN INPUTS
    rstn = 1'b0;
    ce = 1'bx;
    we = 1'bx;
    a = 'x;
    d = 'x;
    #3 check("reset, inputs unknown", 0, 0, 4'h0, 16'h0);
    repeat (3) begin
      @(negedge clk);
      #5 check("reset, low phase", 0, 0, 4'h0, 16'h0);
      @(posedge clk);
      #5 check("reset, high phase", 0, 0, 4'h0, 16'h0);
    end
    force_open = 1'b1;
    #3 check("reset, latches open", 0, 0, 4'h0, 16'h0);
    apply(1'b1, 1'b1, 4'hf, 16'hffff);
    #3 check("reset, latches open, inputs known", 0, 0, 4'h0, 16'h0);
    force_open = 1'b0;

    // RELEASE AT 25, 50 AND 75 % OF THE HIGH PHASE
    release_test(25);
    release_test(50);
    release_test(75);

    // RELEASE WITH HOLD FROM THE CLOCK
    // The first enable must appear only after hold falls in a low phase.
    rstn = 1'b0;
    apply(1'b1, 1'b1, 4'h3, 16'hc3c3);
    repeat (2) @(posedge clk);
    #5 rstn = 1'b1;
    @(negedge clk);
    @(negedge clk);
    #1.5 check("released, hold still high", 0, 0, 4'h0, 16'h0);
    #2 check("released, hold fallen", 1, 1, 4'h3, 16'hc3c3);

    tie_low = 1'b1;

    // TRANSPARENCY AND CAPTURE
    // Each cycle: one set of inputs in the low phase, a second set at 25, 50
    // or 75 % of the high phase, which must not appear before hold falls.
    for (int cycle = 0; cycle < 48; cycle++) begin
      @(negedge clk);
      #5;
      next_ce = cycle[0];
      next_we = cycle[1];
      next_a = $urandom(seed) % 16;
      next_d = $urandom(seed) % 65536;
      apply(next_ce, next_we, next_a, next_d);
      #2 check("transparent while hold is low", next_ce, next_we, next_a, next_d);
      @(posedge clk);
      #(2.5 * (1 + cycle % 3));
      apply(~next_ce, ~next_we, $urandom(seed) % 16, $urandom(seed) % 65536);
      #1 check("closed while hold is high", next_ce, next_we, next_a, next_d);
      @(negedge clk);
      #1.5 check("captured, hold still high", next_ce, next_we, next_a, next_d);
      #2 check("transparent after hold falls", ce, we, a, d);
    end

    // RESET ASSERTED IN AN ACCESS
    @(negedge clk);
    #5 apply(1'b1, 1'b1, 4'h9, 16'h9999);
    @(posedge clk);
    #3 rstn = 1'b0;
    #3 check("reset asserted in the high phase", 0, 0, 4'h0, 16'h0);
    @(negedge clk);
    #5 check("reset held, low phase", 0, 0, 4'h0, 16'h0);

    $display("sequencer_tb: checks=%0d failures=%0d x_after_reset=%0d runt_enables=%0d",
             checks, failures, x_after_reset, runt_enables);
    $finish;
  end

endmodule
