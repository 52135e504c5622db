// Vector wrapper of guelo_ctrl for ngspice d_cosim through Verilator.

// d_cosim maps its first listed node to the most significant bit of each
// vector, so a deck lists din[31] down to din[0], and then every output in
// the order of the model's outputs.h, dout[35] down to dout[0] followed by
// dline[57] down to dline[0]. The shim packs each vector into one 64-bit word.
//
//   din   signal        dout   signal           dline  signal
//   31    ref_clk       35     filter_on        57:52  band_n[5:0]
//   30    late          34     osc_en           51:46  fine_n[5:0]
//   29    gear          33     div_en           45:31  fine_on[14:0]
//   28    fdiv          32     pump_en          30:16  fine_off[15:1]
//   27    rst_n         31     div_restart      15:0   fine_sel[15:0]
//   26    enable        30     pfd_rst
//   25    standby       29     lsi_preset_acq
//   24    load          28     force_up
//   23:18 band_in[5:0]  27     force_dn
//   17:8  fine_in[9:0]  26     locked
//   7:5   gain_in[2:0]  25     gear_sync
//   4:0   n_in[4:0]     24     fine_limit
//                       23:18  band[5:0]
//                       17:8   fine[9:0]
//                       7:5    gain[2:0]
//                       4:0    n[4:0]
//
// The wrapper turns the bench lines into register writes, one a reference
// edge. Counting the rising edges of ref from the rise of rst_n, the third
// edge writes CODES (band_in, gain_in, override) and the fourth FINE (fine_in,
// override) when load = 1, so band and gain reach the outputs on the third
// edge and fine on the fourth. The fifth edge (the third when load = 0)
// writes CTRL (enable, standby, n_in). After it, a change of enable, standby
// or n_in is written on the first edge that samples it, which is the edge k of
// the wake table, and a change of the code lines while the loop sleeps is
// written on the next free edge. The core's power-on wait holds every wake
// until the 52nd edge, the 50th after its reset synchroniser releases, so an
// enable written earlier wakes the loop on that edge.

module guelo_ctrl_cosim (
    input  logic [31:0] din,
    output logic [35:0] dout,
    output logic [57:0] dline
);

  localparam logic [2:0] ADDR_CTRL  = 3'd0;
  localparam logic [2:0] ADDR_CODES = 3'd2;
  localparam logic [2:0] ADDR_FINE  = 3'd3;

  logic        ref_clk, rst_n, load;
  logic [15:0] ctrl_word, codes_word, fine_word;

  assign ref_clk = din[31];
  assign rst_n = din[27];
  assign load = din[24];
  assign ctrl_word = {9'd0, din[4:0], din[25], din[26]};
  assign codes_word = {1'b1, 6'd0, din[7:5], din[23:18]};
  assign fine_word = {1'b1, 5'd0, din[17:8]};

  // REGISTER WRITES
  logic [1:0]  ready_pipe;
  logic        ready;
  logic        codes_sent, fine_sent, ctrl_sent;
  logic [15:0] codes_last, fine_last, ctrl_last;
  logic        codes_due, fine_due, ctrl_due;
  logic        reg_write;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;

  // same release as the core's own reset synchroniser
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ready_pipe <= '0;
    else ready_pipe <= {ready_pipe[0], 1'b1};

  assign ready = ready_pipe[1];

  // codes follow the lines only while the loop sleeps, as a preset must
  assign codes_due = load && !dout[34] && (!codes_sent || codes_word != codes_last);
  assign fine_due = load && !dout[34] && (!fine_sent || fine_word != fine_last);
  assign ctrl_due = !ctrl_sent || ctrl_word != ctrl_last;

  always_comb begin
    reg_write = ready && (codes_due || fine_due || ctrl_due);
    if (codes_due) {reg_addr, reg_wdata} = {ADDR_CODES, codes_word};
    else if (fine_due) {reg_addr, reg_wdata} = {ADDR_FINE, fine_word};
    else {reg_addr, reg_wdata} = {ADDR_CTRL, ctrl_word};
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      {codes_sent, fine_sent, ctrl_sent} <= '0;
      {codes_last, fine_last, ctrl_last} <= '0;
    end else if (reg_write) begin
      if (codes_due) {codes_sent, codes_last} <= {1'b1, codes_word};
      else if (fine_due) {fine_sent, fine_last} <= {1'b1, fine_word};
      else {ctrl_sent, ctrl_last} <= {1'b1, ctrl_word};
    end

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  guelo_ctrl core (
      .ref_clk       (ref_clk),
      .rst_n         (rst_n),
      .reg_write     (reg_write),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_rdata     (reg_rdata),
      .late          (din[30]),
      .gear          (din[29]),
      .fdiv          (din[28]),
      .osc_en        (dout[34]),
      .div_en        (dout[33]),
      .pump_en       (dout[32]),
      .div_restart   (dout[31]),
      .pfd_rst       (dout[30]),
      .lsi_preset_acq(dout[29]),
      .filter_on     (dout[35]),
      .force_up      (dout[28]),
      .force_dn      (dout[27]),
      .locked        (dout[26]),
      .gear_sync     (dout[25]),
      .fine_limit    (dout[24]),
      .band          (dout[23:18]),
      .fine          (dout[17:8]),
      .band_n        (dline[57:52]),
      .fine_n        (dline[51:46]),
      .fine_on       (dline[45:31]),
      .fine_off      (dline[30:16]),
      .fine_sel      (dline[15:0]),
      .gain          (dout[7:5]),
      .n             (dout[4:0])
  );

endmodule
