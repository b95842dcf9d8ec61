// Real-number model of the nakvel-sram macro around the sequencer's own RTL.
`timescale 1ns / 1ps
module nakvel_sram16x16 (
  input  logic        clk,
  input  logic        rstn,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q
);

  // PARAMETERS
  // Read from the file named by +params=FILE, one "name = value" a line, as
  // tools/model.py writes them for a corner. Every name but the column
  // offsets is required; lines starting with # are skipped.
  // The amplifier's outputs do not part as one exponential from the split:
  // they first swing the wrong way and then slew on the tail current, so
  // the growth constant fitted after the swing (the bench's tau_growth_ns)
  // leaves most of the time from sae to the decision outside
  // tau ln(vdd / split). tau_ns is therefore that time over ln(vdd / split)
  // in the column's read.
  real vdd;                          // V
  real t_clk_en_ns;                  // clk to rd_en at the far NAND3
  real t_wl_ns;                      // rd_en to the read stack at half its current
  real t_window_ns;                  // read stack at half its current to sae
  real i_read_ua;                    // read stack current at sae
  real c_bl_ff;                      // read bitline with the pair's gates
  real tau_ns;                       // effective regeneration constant, see above
  real vos_mv;                       // amplifier offset, positive against a 1
  real t_q_ns;                       // outputs apart by vdd/2 to q
  real t_hold_ns;                    // clk fall to hold fall
  real column_vos_mv [16];           // each column's own offset, added to vos_mv

  // DERIVED FIGURES
  real split_mv;                     // bitline differential at sae
  real t_access_ns;                  // last bit of the last read

  // SEQUENCER
  logic        hold = 1'b0;
  logic        rd_q, wr_q, bias_en;
  logic [3:0]  a_l;
  logic [15:0] d_l;

  sequencer sequencer (
    .clk, .rstn, .ce, .we, .a, .d, .hold,
    .rd_q, .wr_q, .bias_en, .a_l, .d_l
  );

  // CONTROL DRIVER
  // hold closes the latches at the rising edge itself. In silicon it rises
  // through control_driver's clock buffer while the sequencer's input delay
  // cells keep a change launched at the edge away from the latches, and the
  // kit's functional models give those cells no delay. It falls t_hold_ns
  // after clk, once every wordline is off.
  always @(posedge clk) hold = 1'b1;
  always @(negedge clk) hold <= #(t_hold_ns) 1'b0;

  // ARRAY
  logic [15:0] word [16];

  initial begin
    foreach (word[row]) word[row] = 'x;
    q = 'x;
  end

  // PARAMETER FILE
  initial begin : parameters
    reg [8*1024-1:0] path;             // room for an absolute run folder
    reg [8*1024-1:0] line;             // $fgets splits a longer line in two
    reg [8*32-1:0] name;
    reg [8*32-1:0] column_name;
    real value;
    integer file;
    integer count;
    reg [9:0] found;
    reg known;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %0s", path);
    found = '0;
    foreach (column_vos_mv[j]) column_vos_mv[j] = 0.0;

    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s = %f", name, value);
      if (count != 2) begin
        if ($sscanf(line, " #%s", name) == 1 || $sscanf(line, "%s", name) <= 0) continue;
        $fatal(1, "model: %0s: unreadable line: %0s", path, line);
      end
      known = 1'b1;
      if      (name == "vdd")         begin vdd = value;         found[0] = 1'b1; end
      else if (name == "t_clk_en_ns") begin t_clk_en_ns = value; found[1] = 1'b1; end
      else if (name == "t_wl_ns")     begin t_wl_ns = value;     found[2] = 1'b1; end
      else if (name == "t_window_ns") begin t_window_ns = value; found[3] = 1'b1; end
      else if (name == "i_read_ua")   begin i_read_ua = value;   found[4] = 1'b1; end
      else if (name == "c_bl_ff")     begin c_bl_ff = value;     found[5] = 1'b1; end
      else if (name == "tau_ns")      begin tau_ns = value;      found[6] = 1'b1; end
      else if (name == "vos_mv")      begin vos_mv = value;      found[7] = 1'b1; end
      else if (name == "t_q_ns")      begin t_q_ns = value;      found[8] = 1'b1; end
      else if (name == "t_hold_ns")   begin t_hold_ns = value;   found[9] = 1'b1; end
      else begin
        known = 1'b0;
        for (int j = 0; j < 16; j++) begin
          $sformat(column_name, "column_vos_mv_%0d", j);
          if (name == column_name) begin
            column_vos_mv[j] = value;
            known = 1'b1;
          end
        end
      end
      if (!known) $fatal(1, "model: %0s: unknown parameter %0s", path, name);
    end
    $fclose(file);

    if (found != '1) $fatal(1, "model: %0s: a parameter is missing (found %b)", path, found);
    if (vdd <= 0.0 || c_bl_ff <= 0.0 || tau_ns <= 0.0 || i_read_ua <= 0.0 || t_window_ns <= 0.0)
      $fatal(1, "model: %0s: vdd, c_bl_ff, tau_ns, i_read_ua and t_window_ns must be positive", path);

    // SPLIT AT SAE
    split_mv = 1e3 * i_read_ua * t_window_ns / c_bl_ff;
  end

  // READ
  // The selected word goes to the 16 columns, and each decides on its own
  // margin, the split less its offset against the stored value. A bit whose
  // margin is not positive reads X.
  logic [15:0] selected;
  event        read_start;

  task automatic read_word(input logic [3:0] row);
    selected = $isunknown(row) ? 'x : word[row];
    -> read_start;
  endtask

  real t_bit_ns [16];

  for (genvar j = 0; j < 16; j++) begin : columns
    real margin_mv;
    real t_sense_ns;

    always @(read_start) begin
      margin_mv = selected[j] ? split_mv - (vos_mv + column_vos_mv[j]) : split_mv + (vos_mv + column_vos_mv[j]);
      if ($isunknown(selected[j]) || margin_mv <= 0.0) begin
        t_bit_ns[j] = t_clk_en_ns + t_wl_ns + t_window_ns + t_q_ns;
        #(t_bit_ns[j]) q[j] = 1'bx;
      end else begin
        t_sense_ns = tau_ns * $ln(1e3 * vdd / margin_mv);
        t_bit_ns[j] = t_clk_en_ns + t_wl_ns + t_window_ns + t_sense_ns + t_q_ns;
        #(t_bit_ns[j]) q[j] = selected[j];
      end
    end
  end

  // ACCESS TIME
  // The last column to decide, kept for the benches.
  always @(read_start) begin
    #0;
    t_access_ns = 0.0;
    foreach (t_bit_ns[j]) if (t_bit_ns[j] > t_access_ns) t_access_ns = t_bit_ns[j];
  end

  // WRITE
  // The cell flips while the write wordline is high; the model stores the
  // word when the wordline rises.
  task automatic write_word(input logic [3:0] row, input logic [15:0] data);
    #(t_clk_en_ns + t_wl_ns);
    if ($isunknown(row))
      foreach (word[k]) word[k] = 'x;
    else
      word[row] = data;
  endtask

  // ACCESS
  // An unknown qualifier spoils the access that it might have made.
  always @(posedge clk) begin
    if (rd_q === 1'b1 && wr_q === 1'b0)
      read_word(a_l);
    else if (wr_q === 1'b1 && rd_q === 1'b0)
      write_word(a_l, d_l);
    else if ((^{rd_q, wr_q}) === 1'bx) begin
      read_word('x);
      if (wr_q !== 1'b0) foreach (word[k]) word[k] = 'x;
    end
  end

endmodule
