// Single-vector wrapper of guelo_ctrl for ngspice d_cosim through Verilator.

// d_cosim maps its first listed node to the most significant bit of each
// vector, so a deck lists din[31] down to din[0] and dout[34] down to dout[0].
//
//   din   signal        dout   signal
//   31    ref_clk       34     osc_en
//   30    late          33     div_en
//   29    gear          32     pump_en
//   28    fdiv          31     div_restart
//   27    rst_n         30     pfd_rst
//   26    enable        29     lsi_preset_acq
//   25    standby       28     force_up
//   24    load          27     force_dn
//   23:18 band_in[5:0]  26     locked
//   17:8  fine_in[9:0]  25     gear_sync
//   7:5   gain_in[2:0]  24     fine_limit
//   4:0   n_in[4:0]     23:18  band[5:0]
//                       17:8   fine[9:0]
//                       7:5    gain[2:0]
//                       4:0    n[4:0]

module guelo_ctrl_cosim (
    input  logic [31:0] din,
    output logic [34:0] dout
);

  guelo_ctrl core (
      .ref_clk       (din[31]),
      .late          (din[30]),
      .gear          (din[29]),
      .fdiv          (din[28]),
      .rst_n         (din[27]),
      .enable        (din[26]),
      .standby       (din[25]),
      .load          (din[24]),
      .band_in       (din[23:18]),
      .fine_in       (din[17:8]),
      .gain_in       (din[7:5]),
      .n_in          (din[4:0]),
      .osc_en        (dout[34]),
      .div_en        (dout[33]),
      .pump_en       (dout[32]),
      .div_restart   (dout[31]),
      .pfd_rst       (dout[30]),
      .lsi_preset_acq(dout[29]),
      .force_up      (dout[28]),
      .force_dn      (dout[27]),
      .locked        (dout[26]),
      .gear_sync     (dout[25]),
      .fine_limit    (dout[24]),
      .band          (dout[23:18]),
      .fine          (dout[17:8]),
      .gain          (dout[7:5]),
      .n             (dout[4:0])
  );

endmodule
