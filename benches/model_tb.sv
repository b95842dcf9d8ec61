// Self-checking testbench of the macro's real-number model: writes, then reads that each complement the last.
`timescale 1ns / 1ps
module model_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  TIMED = 4;

  logic        clk = 1'b0;
  logic        rstn = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  wire  [15:0] q;

  int  failures = 0;
  int  reads = 0;
  real edge_ns = 0.0;
  real last_change_ns [16];
  real worst_ns = 0.0;

  nakvel_sram16x16 dut (.clk, .rstn, .ce, .we, .a, .d, .q);

  // CLOCK
  // First rising edge at 10 ns, as in the transistor benches.
  initial forever begin
    #(PERIOD_NS / 2) clk = 1'b1;
    edge_ns = $realtime;
    #(PERIOD_NS / 2) clk = 1'b0;
  end

  for (genvar j = 0; j < 16; j++) begin : watch
    always @(q[j]) last_change_ns[j] = $realtime;
  end

  // ACCESSES
  // Inputs change at the falling edge, and each access takes effect at the
  // next rising edge.
  task automatic access(input logic op_ce, input logic op_we, input logic [3:0] row, input logic [15:0] word);
    @(negedge clk);
    ce = op_ce;
    we = op_we;
    a = row;
    d = word;
  endtask

  // The read is checked late in its own cycle, at the next falling edge.
  task automatic read_back(input logic [3:0] row, input logic [15:0] expected, input bit timed);
    real access_ns;
    access(1'b1, 1'b0, row, '0);
    @(posedge clk);
    foreach (last_change_ns[j]) last_change_ns[j] = -1.0;
    @(negedge clk);
    if ((^q) === 1'bx || q !== expected) begin
      failures++;
      $display("%0t: row %0d read %h, expected %h", $time, row, q, expected);
    end else if (timed) begin
      access_ns = 0.0;
      foreach (last_change_ns[j]) begin
        if (last_change_ns[j] < edge_ns) begin
          failures++;
          $display("%0t: row %0d bit %0d did not change", $time, row, j);
        end else if (last_change_ns[j] - edge_ns > access_ns)
          access_ns = last_change_ns[j] - edge_ns;
      end
      reads++;
      if (access_ns > worst_ns) worst_ns = access_ns;
    end
  endtask

  // PROGRAM
  localparam logic [15:0] WORD = 16'hA5C3;

  initial begin
    // reset released in a high phase, then idle cycles
    repeat (1) @(posedge clk);
    #(PERIOD_NS / 4) rstn = 1'b1;
    repeat (3) access(1'b0, 1'b0, '0, '0);

    for (int row = 0; row < TIMED; row++)
      access(1'b1, 1'b1, row[3:0], row % 2 ? ~WORD : WORD);

    // A priming read, so that the first timed read complements it, and an
    // idle cycle ahead of the second timed read
    read_back(4'd1, ~WORD, 1'b0);
    for (int row = 0; row < TIMED; row++) begin
      if (row == 1) access(1'b0, 1'b0, '0, '0);
      read_back(row[3:0], row % 2 ? ~WORD : WORD, 1'b1);
    end

    $display("model_tb: reads=%0d failures=%0d t_access_ns=%0.4f split_mv=%0.3f", reads, failures, worst_ns, dut.split_mv);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD_NS * 40);
    $display("model_tb: the program did not finish");
    $fatal(1);
  end

endmodule
