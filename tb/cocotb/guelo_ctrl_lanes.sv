// Copies of guelo_ctrl side by side, one lane each, for the cocotb bench.

module guelo_ctrl_lanes #(
    parameter int LANES = 1
) (
    input  logic [LANES-1:0]    ref_clk,     // gated per lane by the bench
    input  logic                rst_n,

    // REGISTER PORTS
    input  logic [LANES-1:0]    reg_write,
    input  logic [3*LANES-1:0]  reg_addr,
    input  logic [16*LANES-1:0] reg_wdata,
    output logic [16*LANES-1:0] reg_rdata,

    // FROM THE PLANT
    input  logic [LANES-1:0]    late,
    input  logic [LANES-1:0]    gear,
    input  logic [LANES-1:0]    fdiv,

    // CODES
    output logic [6*LANES-1:0]  band,
    output logic [10*LANES-1:0] fine,
    output logic [6*LANES-1:0]  band_n,
    output logic [6*LANES-1:0]  fine_n,
    output logic [15*LANES-1:0] fine_on,
    output logic [15*LANES-1:0] fine_off,
    output logic [16*LANES-1:0] fine_sel,
    output logic [3*LANES-1:0]  gain,
    output logic [LANES-1:0]    force_up,
    output logic [LANES-1:0]    force_dn,
    output logic [5*LANES-1:0]  n,

    // ANALOG CONTROLS
    output logic [LANES-1:0]    osc_en,
    output logic [LANES-1:0]    div_en,
    output logic [LANES-1:0]    pump_en,
    output logic [LANES-1:0]    div_restart,
    output logic [LANES-1:0]    pfd_rst,
    output logic [LANES-1:0]    lsi_preset_acq,
    output logic [LANES-1:0]    filter_on,

    // STATUS
    output logic [LANES-1:0]    locked,
    output logic [LANES-1:0]    gear_sync,
    output logic [LANES-1:0]    fine_limit
);

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    guelo_ctrl core (
        .ref_clk       (ref_clk[lane]),
        .rst_n         (rst_n),
        .reg_write     (reg_write[lane]),
        .reg_addr      (reg_addr[3*lane+:3]),
        .reg_wdata     (reg_wdata[16*lane+:16]),
        .reg_rdata     (reg_rdata[16*lane+:16]),
        .late          (late[lane]),
        .gear          (gear[lane]),
        .fdiv          (fdiv[lane]),
        .band          (band[6*lane+:6]),
        .fine          (fine[10*lane+:10]),
        .band_n        (band_n[6*lane+:6]),
        .fine_n        (fine_n[6*lane+:6]),
        .fine_on       (fine_on[15*lane+:15]),
        .fine_off      (fine_off[15*lane+:15]),
        .fine_sel      (fine_sel[16*lane+:16]),
        .gain          (gain[3*lane+:3]),
        .force_up      (force_up[lane]),
        .force_dn      (force_dn[lane]),
        .n             (n[5*lane+:5]),
        .osc_en        (osc_en[lane]),
        .div_en        (div_en[lane]),
        .pump_en       (pump_en[lane]),
        .div_restart   (div_restart[lane]),
        .pfd_rst       (pfd_rst[lane]),
        .lsi_preset_acq(lsi_preset_acq[lane]),
        .filter_on     (filter_on[lane]),
        .locked        (locked[lane]),
        .gear_sync     (gear_sync[lane]),
        .fine_limit    (fine_limit[lane])
    );
  end

endmodule
