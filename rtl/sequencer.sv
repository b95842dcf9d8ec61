// Input latches, reset synchronizer and access qualifiers of the SRAM macro.
module sequencer (
  input  logic        clk,
  input  logic        rstn,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic        hold,
  output logic        rd_q,
  output logic        wr_q,
  output logic        bias_en,
  output logic [3:0]  a_l,
  output logic [15:0] d_l
);

  localparam int WIDTH = 23;

  logic             read;
  logic             read_l;
  logic             ce_l;
  logic             we_l;
  logic             write_n;
  logic             sync_first;
  logic             sync_rstn;
  logic [WIDTH-1:0] early;
  logic [WIDTH-1:0] tap1;
  logic [WIDTH-1:0] tap2;
  logic [WIDTH-1:0] tap3;
  logic [WIDTH-1:0] late;
  logic [WIDTH-1:0] latched;

  // RESET SYNCHRONIZER
  // The first stage samples rstn on the falling edge of clk. The second lets
  // go on the rising edge of hold, while the latches are closed, so they open
  // with hold's next fall and the first access gets a full high phase. A
  // second stage on clk's falling edge let go 0.6 ns after hold had fallen
  // at sf_cold, so the latches opened late.
  always_ff @(negedge clk or negedge rstn)
    if (!rstn)
      sync_first <= 1'b0;
    else
      sync_first <= 1'b1;

  always_ff @(posedge hold or negedge rstn)
    if (!rstn)
      sync_rstn <= 1'b0;
    else
      sync_rstn <= sync_first;

  // READ DECODE
  // The read qualifier is decoded at the pins and latched as one bit, so
  // that only a buffer follows the latch. Decoded behind the latches, a
  // read after an idle cycle waited on ce_l and a nor2b_1, and rd_q reached
  // 90 % only 0.22 ns ahead of the clock edge at ss_cold.
  (* keep *) sky130_fd_sc_hd__nor2b_2 read_gate (.A(we), .B_N(ce), .Y(read));

  assign early = {read, ce, we, a, d};

  // INPUT DELAYS
  // A user's flop launches the next inputs from the same rising edge that
  // closes the latches through control_driver, so four delay buffers per bit
  // keep that change off the latches until hold has risen. clkdlybuf4s18
  // slows about 5x from ff_hot to sf_cold, close to the clk-to-hold path.
  // The dlygate4sd3 cells slow 10x there (long narrow hvt pfets) and pushed
  // the sf_cold setup past the low phase.
  for (genvar i = 0; i < WIDTH; i++) begin : delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s18_1 first  (.A(early[i]), .X(tap1[i]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s18_1 second (.A(tap1[i]),  .X(tap2[i]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s18_1 third  (.A(tap2[i]),  .X(tap3[i]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s18_1 fourth (.A(tap3[i]),  .X(late[i]));
  end

  // LATCHES
  // ce and we take the latches of their own below, and synthesis removes
  // the two bits here.
  always_latch
    if (!sync_rstn)
      latched = '0;
    else if (!hold)
      latched = late;

  assign read_l = latched[WIDTH-1];
  assign {a_l, d_l} = latched[WIDTH-4:0];

  // ACCESS QUALIFIERS
  // Kit gates are placed by hand so that each is sized for its own load and
  // rd_q and bias_en do not load each other. wr_q reaches the gates of 16
  // write drivers (about 150 fF) and must settle between hold's late fall and
  // the next rising edge, 5.4 ns later at sf_cold. From hold's fall there,
  // with the cells extracted, dlrtn_1 latches, a nand2_4 and an inv_16 took
  // 5.5 ns to 90 % of wr_q; dlrtn_2 latches and a clkinv_16 take 4.7 ns.
  (* keep *) sky130_fd_sc_hd__dlrtn_2   ce_latch     (.D(late[WIDTH-2]), .GATE_N(hold), .RESET_B(sync_rstn), .Q(ce_l));
  (* keep *) sky130_fd_sc_hd__dlrtn_2   we_latch     (.D(late[WIDTH-3]), .GATE_N(hold), .RESET_B(sync_rstn), .Q(we_l));
  (* keep *) sky130_fd_sc_hd__nand2_4   write_gate   (.A(ce_l), .B(we_l), .Y(write_n));
  (* keep *) sky130_fd_sc_hd__clkinv_16 write_buffer (.A(write_n), .Y(wr_q));
  (* keep *) sky130_fd_sc_hd__buf_2     read_buffer  (.A(read_l), .X(rd_q));
  (* keep *) sky130_fd_sc_hd__buf_2     bias_buffer  (.A(read_l), .X(bias_en));

endmodule
