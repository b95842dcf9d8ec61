`timescale 1ns / 1ps
module logic_tb;

  localparam real HALF_NS = 10.0;       // 50 MHz
  localparam int  SHOWN = 20;           // failure messages printed in full

  typedef enum logic [1:0] {IDLE, READ, WRITE, UNKNOWN} operation_t;

  logic        clk = 1'b0;
  logic        rstn;
  logic        ce;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  wire  [15:0] q;

  int checks = 0;
  int failures = 0;
  int x_after_reset = 0;
  int unsigned seed = 32'd7;

  nakvel_sram16x16 dut (.clk, .rstn, .ce, .we, .a, .d, .q);

  always #(HALF_NS) clk = ~clk;

  // REPORTING
  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("%0t: %s", $time, message);
    else if (failures == SHOWN + 1) $display("%0t: further failures not shown", $time);
  endtask

  function automatic int unknown_bits(input logic [22:0] value, input int width);
    int count = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  // LATCHED WORD MONITOR
  // The sequencer's latches are closed while clk is high, so outside a reset
  // nothing it latched may move in the high phase.
  always @(dut.rd_q or dut.wr_q or dut.bias_en or dut.a_l or dut.d_l)
    if (clk === 1'b1 && rstn === 1'b1 && dut.sequencer.sync_rstn === 1'b1)
      fail($sformatf("latched word moved in the high phase (rd_q=%b wr_q=%b a_l=%h d_l=%h)",
                     dut.rd_q, dut.wr_q, dut.a_l, dut.d_l));

  // ACCESS RECORD
  // Written at the falling edge for the access taken at the next rising edge.
  operation_t  planned = UNKNOWN;
  logic [3:0]  planned_row;
  logic [15:0] planned_data;

  // RESET TRACKING
  // An access is taken only once two falling edges have passed with rstn
  // high, which is the synchronizer's release.
  int released_edges = 0;

  always @(negedge rstn) released_edges = 0;

  // SCOREBOARD
  logic [15:0] memory [16];
  bit          written [16];
  bit          fresh [16];               // not yet read since the last reset
  bit          reading = 1'b0;
  bit          started = 1'b0;
  operation_t  taken = IDLE;
  operation_t  previous = IDLE;
  logic [3:0]  taken_row;
  logic [3:0]  previous_row;
  logic [15:0] q_at_edge;

  int reads = 0, writes = 0, idles = 0, dropped = 0;
  int read_read = 0, write_write = 0, write_read = 0, read_write = 0, same_row = 0;

  always @(negedge rstn) foreach (fresh[row]) fresh[row] = 1'b1;

  task automatic check_cycle();
    checks++;
    if (taken == READ) begin
      if (fresh[taken_row]) begin
        x_after_reset += unknown_bits(q, 16);
        fresh[taken_row] = 1'b0;
      end
      if (q !== memory[taken_row])
        fail($sformatf("read of row %0d gave q=%h, expected %h", taken_row, q, memory[taken_row]));
    end else if (q !== q_at_edge)
      fail($sformatf("q moved from %h to %h in a cycle with no read", q_at_edge, q));
  endtask

  always @(posedge clk) begin
    if (started) check_cycle();
    started = 1'b1;
    previous = taken;
    previous_row = taken_row;
    taken = (released_edges >= 2 && rstn === 1'b1) ? planned : IDLE;
    if (taken == UNKNOWN) begin
      fail("access planned with unknown inputs after the reset was released");
      taken = IDLE;
    end
    taken_row = planned_row;
    if (planned != IDLE && planned != UNKNOWN && taken == IDLE) dropped++;
    if (taken == READ && !written[taken_row]) begin
      fail($sformatf("bench reads row %0d before writing it", taken_row));
      taken = IDLE;
    end

    // coverage
    case (taken)
      READ:    reads++;
      WRITE:   writes++;
      default: idles++;
    endcase
    if (previous == READ && taken == READ) read_read++;
    if (previous == WRITE && taken == WRITE) write_write++;
    if (previous == WRITE && taken == READ) write_read++;
    if (previous == READ && taken == WRITE) read_write++;
    if (previous == WRITE && taken == READ && previous_row == taken_row) same_row++;

    if (taken == WRITE) begin
      memory[taken_row] = planned_data;
      written[taken_row] = 1'b1;
    end
    q_at_edge = q;
    reading = (taken == READ);
  end

  // q may move only after the rising edge of a read
  always @(q)
    if (started && !reading)
      fail($sformatf("q changed to %h in a cycle with no read", q));

  // SEQUENCER AFTER RESET
  // Once the synchronizer has let go, hold is still high for t_hold_ns, so
  // the latches must still hold the cleared word. After hold falls they take
  // the inputs. Every unknown output bit at either point counts.
  wire [22:0] outputs = {dut.sequencer.rd_q, dut.sequencer.wr_q, dut.sequencer.bias_en,
                         dut.sequencer.a_l, dut.sequencer.d_l};

  always @(negedge clk) begin
    if (rstn === 1'b1) released_edges++;
    if (released_edges == 2) begin
      #1;
      checks++;
      x_after_reset += unknown_bits(outputs, 23);
      if (outputs !== '0) fail($sformatf("latches not cleared after the release: %b", outputs));
      #(dut.t_hold_ns + 1.0);
      checks++;
      x_after_reset += unknown_bits(outputs, 23);
      if (outputs !== {ce & ~we, ce & we, ce & ~we, a, d})
        fail($sformatf("first latched word after the release is %b, inputs %b %b %h %h", outputs, ce, we, a, d));
    end
  end

  // every rising edge in reset finds the qualifiers low
  always @(posedge clk)
    if (rstn === 1'b0) begin
      #0.1;
      checks++;
      if ({dut.sequencer.rd_q, dut.sequencer.wr_q, dut.sequencer.bias_en} !== 3'b000)
        fail($sformatf("qualifiers in reset: rd_q=%b wr_q=%b bias_en=%b",
                       dut.sequencer.rd_q, dut.sequencer.wr_q, dut.sequencer.bias_en));
    end

  // STIMULUS
  // A user's flop launches from the rising edge (nonblocking, as its own
  // clock edge would); the other launch is at the falling edge.
  real reset_at_ns = -1.0;               // next reset edge, after the step's rising edge
  logic reset_level;

  task automatic drive(input operation_t operation, input logic [3:0] row, input logic [15:0] data);
    case (operation)
      READ:    begin ce <= 1'b1; we <= 1'b0; end
      WRITE:   begin ce <= 1'b1; we <= 1'b1; end
      IDLE:    begin ce <= 1'b0; we <= $urandom(seed) % 2; end
      default: begin ce <= 1'bx; we <= 1'bx; end
    endcase
    a <= row;
    d <= data;
  endtask

  task automatic step(input operation_t operation, input logic [3:0] row, input logic [15:0] data,
                      input bit rising);
    @(posedge clk);
    if (rising) drive(operation, row, data);
    if (reset_at_ns >= 0.0 && reset_at_ns < HALF_NS) #(reset_at_ns) rstn = reset_level;
    @(negedge clk);
    if (!rising) drive(operation, row, data);
    planned = operation;
    planned_row = row;
    planned_data = data;
    if (reset_at_ns >= HALF_NS) #(reset_at_ns - HALF_NS) rstn = reset_level;
    reset_at_ns = -1.0;
  endtask

  task automatic random_step();
    int pick;
    operation_t operation;
    logic [3:0] row;
    pick = $urandom(seed) % 20;
    row = $urandom(seed) % 16;
    operation = pick < 8 ? READ : pick < 15 ? WRITE : IDLE;
    step(operation, row, $urandom(seed) % 65536, $urandom(seed) % 2);
  endtask

  task automatic release_at(input int percent);
    reset_at_ns = HALF_NS * percent / 100.0;
    reset_level = 1'b1;
  endtask

  task automatic assert_at(input real time_ns);
    reset_at_ns = time_ns;
    reset_level = 1'b0;
  endtask

  // The write launched in the release cycle must be dropped, because the
  // latches open only after the second falling edge. Every row is then read.
  task automatic after_release();
    step(WRITE, 4'h0, 16'h0000, 1'b1);
    step(READ, 4'h3, 16'h0000, 1'b0);
    for (int row = 0; row < 16; row++) step(READ, row, $urandom(seed) % 65536, row % 2);
  endtask

  initial begin
    // POWER-UP RESET, INPUTS UNKNOWN
    rstn = 1'bx;
    {ce, we, a, d} = 'x;
    #1 rstn = 1'b0;
    repeat (3) step(UNKNOWN, 'x, 'x, 1'b0);

    // RELEASE AT 25 % OF THE HIGH PHASE
    release_at(25);
    step(WRITE, 4'h7, 16'hffff, 1'b1);

    // EVERY ROW WRITTEN, THEN READ
    for (int row = 0; row < 16; row++) step(WRITE, row, 16'h1111 * row ^ 16'h5a0f, row % 2);
    for (int row = 0; row < 16; row++) step(READ, row, 16'h0000, (row + 1) % 2);

    // DIRECTED PAIRS
    step(WRITE, 4'h6, 16'h8001, 1'b0);
    step(READ, 4'h6, 16'h0000, 1'b1);      // read after write, same row
    step(WRITE, 4'h6, 16'h7ffe, 1'b1);
    step(READ, 4'h6, 16'h0000, 1'b0);
    step(READ, 4'h9, 16'h0000, 1'b0);      // read-write
    step(WRITE, 4'ha, 16'hc33c, 1'b1);
    step(READ, 4'h1, 16'h0000, 1'b1);      // write-read, other row
    step(READ, 4'ha, 16'h0000, 1'b0);
    repeat (3) step(IDLE, $urandom(seed) % 16, $urandom(seed) % 65536, 1'b0);   // q held
    repeat (3) step(IDLE, $urandom(seed) % 16, $urandom(seed) % 65536, 1'b1);
    step(READ, 4'hf, 16'h0000, 1'b1);

    // RANDOM TRAFFIC
    repeat (150) random_step();

    // RESET IN THE LOW PHASE WITH A WRITE LATCHED
    // rstn falls 5 ns after the falling edge that latched the write to row 5.
    step(WRITE, 4'h0, 16'h0f0f, 1'b0);
    assert_at(HALF_NS + 5.0);
    step(WRITE, 4'h5, 16'ha5a5, 1'b1);
    repeat (3) random_step();
    release_at(50);
    after_release();
    repeat (150) random_step();

    // RESET LATE IN THE HIGH PHASE OF A READ
    step(WRITE, 4'h0, 16'hf00f, 1'b1);
    step(READ, 4'h2, 16'h0000, 1'b0);
    assert_at(7.5);
    step(WRITE, 4'h0, 16'h3cc3, 1'b0);
    repeat (3) random_step();
    release_at(75);
    after_release();
    repeat (100) random_step();

    // RELEASE IN THE LOW PHASE
    // rstn rises 5 ns after a falling edge, so the synchronizer's first stage
    // waits a whole cycle for the next one.
    assert_at(2.5);
    step(WRITE, 4'h0, 16'h55aa, 1'b0);
    repeat (3) random_step();
    release_at(150);
    after_release();
    repeat (20) random_step();
    repeat (2) step(IDLE, 4'h0, 16'h0000, 1'b0);

    $display("logic_tb: reads=%0d writes=%0d idles=%0d dropped=%0d read_read=%0d write_write=%0d write_read=%0d read_write=%0d same_row=%0d",
             reads, writes, idles, dropped, read_read, write_write, write_read, read_write, same_row);
    $display("logic_tb: checks=%0d failures=%0d x_after_reset=%0d", checks, failures, x_after_reset);
    $finish;
  end

endmodule
