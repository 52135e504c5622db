// Wake sequencer, integral accumulator and lock detect of the Guelo PLL.

module guelo_ctrl #(
    parameter int KI_TRACK_SHIFT = 0,   // tracking Ki is 2**shift 32nds of a fine LSB
    parameter int LOCK_CYCLES    = 128,
    parameter int LOCK_SPAN      = 2,   // largest max - min of fine inside the lock window
    parameter int UNLOCK_CYCLES  = 64,
    parameter int LOCK_MARGIN    = 1    // fine codes kept clear of either end for lock
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    // CONTROL AND PRESETS
    input  logic       enable,
    input  logic       standby,
    input  logic       load,
    input  logic [5:0] band_in,
    input  logic [9:0] fine_in,
    input  logic [2:0] gain_in,
    input  logic [4:0] n_in,

    // FROM ANALOG
    input  logic       late,
    input  logic       gear,
    input  logic       fdiv,

    // CODES
    output logic [5:0] band,
    output logic [9:0] fine,
    output logic [2:0] gain,
    output logic       force_up,
    output logic       force_dn,
    output logic [4:0] n,

    // ANALOG CONTROLS
    output logic       osc_en,
    output logic       div_en,
    output logic       pump_en,
    output logic       div_restart,
    output logic       pfd_rst,
    output logic       lsi_preset_acq,

    // STATUS
    output logic       locked,
    output logic       gear_sync,
    output logic       fine_limit
);

  localparam int FRAC = 5;
  localparam int ACC_BITS = 10 + FRAC;
  localparam logic [ACC_BITS-1:0] ACC_MAX = '1;
  localparam logic [ACC_BITS:0] KI_TRACK = (ACC_BITS + 1)'(1) << KI_TRACK_SHIFT;
  localparam logic [ACC_BITS:0] KI_ACQ = KI_TRACK << 1;
  localparam logic [9:0] FINE_LOW = 10'(LOCK_MARGIN);
  localparam logic [9:0] FINE_HIGH = 10'(1023 - LOCK_MARGIN);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // GEAR SYNCHRONISER
  logic gear_meta;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) {gear_sync, gear_meta} <= '0;
    else {gear_sync, gear_meta} <= {gear_meta, gear};

  // WAKE SEQUENCE
  logic active;
  logic awake;
  logic div_run;
  logic pfd_free;
  logic closed;
  /* verilator lint_off UNUSEDSIGNAL */
  logic fdiv_seen;
  /* verilator lint_on UNUSEDSIGNAL */

  assign active = enable & ~standby;

  // Every sequencer flop resets to 0 and 0 is the safe state, so a simulator
  // that starts from zeros without a reset edge still holds the analog blocks off.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      awake   <= 1'b0;
      div_run <= 1'b0;
      closed  <= 1'b0;
    end else begin
      awake   <= active;
      div_run <= active & awake;  // ring runs a cycle before the restart
      closed  <= active & ~pfd_rst;
    end

  // Released on the falling edge after the divider restart, so the PFD never
  // pairs the first divider edge with a reference edge from before the wake.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) pfd_free <= 1'b0;
    else pfd_free <= div_run;

  // fdiv is sampled only, for the frequency counter to come
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) fdiv_seen <= 1'b0;
    else fdiv_seen <= fdiv;

  assign osc_en = awake;
  assign div_en = awake;
  assign pump_en = awake;
  assign div_restart = ~div_run;
  assign pfd_rst = ~(pfd_free & awake);
  assign lsi_preset_acq = pfd_rst;
  assign force_up = 1'b0;
  assign force_dn = 1'b0;

  // INTEGRAL ACCUMULATOR
  logic [ACC_BITS-1:0] acc;
  logic [ACC_BITS:0]   step;
  logic [ACC_BITS:0]   acc_up;
  logic [ACC_BITS:0]   acc_down;
  logic [ACC_BITS-1:0] acc_next;
  logic                at_end;

  assign step = gear_sync ? KI_TRACK : KI_ACQ;
  assign acc_up = {1'b0, acc} + step;
  assign acc_down = {1'b0, acc} - step;

  // saturate at both ends
  assign acc_next = late ? (acc_up[ACC_BITS] ? ACC_MAX : acc_up[ACC_BITS-1:0])
                         : (acc_down[ACC_BITS] ? '0 : acc_down[ACC_BITS-1:0]);

  assign at_end = (acc_next[ACC_BITS-1:FRAC] == '0) || (acc_next[ACC_BITS-1:FRAC] == '1);

  // The first update uses the decision of the first reference edge after the
  // PFD release. The BBPD decision of the edge before it is stale.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      acc        <= {10'd512, 5'b10000};
      band       <= 6'd32;
      gain       <= 3'd4;
      n          <= 5'd20;
      fine_limit <= 1'b0;
    end else if (!awake) begin
      n <= n_in;
      if (load) begin
        acc  <= {fine_in, 5'b10000};
        band <= band_in;
        gain <= gain_in;
      end
    end else if (closed) begin
      acc <= acc_next;
      if (at_end) fine_limit <= 1'b1;
    end

  assign fine = acc[ACC_BITS-1:FRAC];

  // LOCK DETECT
  localparam int COUNT_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int ACQ_BITS = $clog2(UNLOCK_CYCLES + 2);

  logic [COUNT_BITS-1:0] track_count;
  logic [ACQ_BITS-1:0]   acq_count;
  logic [9:0]            fine_min, fine_max, span_min, span_max;
  logic                  span_ok;
  logic                  limit_hit;

  assign span_min = (fine < fine_min) ? fine : fine_min;
  assign span_max = (fine > fine_max) ? fine : fine_max;
  assign span_ok = (span_max - span_min) <= 10'(LOCK_SPAN);
  assign limit_hit = closed & at_end;

  // A window that breaks the span restarts at the present code, which can only
  // delay lock compared with a true sliding window.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      track_count <= '0;
      fine_min    <= '0;
      fine_max    <= '0;
    end else if (!closed || !gear_sync || !span_ok) begin
      track_count <= '0;
      fine_min    <= fine;
      fine_max    <= fine;
    end else begin
      if (track_count != COUNT_BITS'(LOCK_CYCLES)) track_count <= track_count + 1'b1;
      fine_min <= span_min;
      fine_max <= span_max;
    end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) acq_count <= '0;
    else if (!closed || gear_sync) acq_count <= '0;
    else if (acq_count != ACQ_BITS'(UNLOCK_CYCLES + 1)) acq_count <= acq_count + 1'b1;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) locked <= 1'b0;
    else if (!closed || limit_hit || acq_count > ACQ_BITS'(UNLOCK_CYCLES)) locked <= 1'b0;
    else if (track_count == COUNT_BITS'(LOCK_CYCLES) && fine_min >= FINE_LOW && fine_max <= FINE_HIGH)
      locked <= 1'b1;

endmodule
