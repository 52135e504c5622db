// Sequencer, calibration, integral path, lock detect and registers of the Guelo PLL.

module guelo_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    // REGISTER PORT
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,

    // FROM ANALOG
    input  logic        late,
    input  logic        gear,
    input  logic        fdiv,

    // CODES
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [5:0]  band_n,
    output logic [5:0]  fine_n,        // complement of fine[5:0]
    output logic [14:0] fine_on,       // fine unit fully on
    output logic [15:1] fine_off,      // fine unit to the dump
    output logic [15:0] fine_sel,      // fine unit feeding the lower segment
    output logic [2:0]  gain,
    output logic        force_up,
    output logic        force_dn,
    output logic [4:0]  n,

    // ANALOG CONTROLS
    output logic        osc_en,
    output logic        div_en,
    output logic        pump_en,
    output logic        div_restart,
    output logic        pfd_rst,
    output logic        lsi_preset_acq,
    output logic        filter_on,     // osc reference filter in, from the first loop closing on

    // STATUS
    output logic        locked,
    output logic        gear_sync,
    output logic        fine_limit
);

  // REGISTER MAP
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_CODES  = 3'd2;
  localparam logic [2:0] ADDR_FINE   = 3'd3;
  localparam logic [2:0] ADDR_LOOP   = 3'd4;

  // SEQUENCE CONSTANTS
  localparam logic [9:0] SEARCH_COUNT   = 10'd128;  // M, reference cycles of a band count
  localparam logic [9:0] SEARCH_FINE    = 10'd256;
  localparam logic [9:0] SETTLE_CYCLES  = 10'd8;
  localparam logic [9:0] COUNT_TIMEOUT  = 10'd512;
  localparam logic [9:0] TRIM_SHORT     = 10'd64;
  localparam logic [9:0] TRIM_LONG      = 10'd256;
  localparam logic [4:0] SAR_CYCLES     = 5'd16;
  localparam logic [9:0] EDGE_MARGIN    = 10'd128;  // a search result this close to an end moves the band
  localparam logic [9:0] HANDOVER_LOW   = 10'd64;
  localparam logic [9:0] HANDOVER_HIGH  = 10'd959;
  localparam logic [9:0] BAND_STEP_FINE = 10'd512;  // fine codes in one nominal band step
  localparam logic [5:0] FAST_WINDOW    = 6'd48;    // cycles of fast integral after a wake or a drift search
  localparam logic [7:0] RUN_DRIFT      = 8'd32;    // decisions of one sign that start the drift search
  localparam logic [7:0] RUN_SLEW       = 8'd64;    // decisions of one sign that start the slew assist
  localparam logic [6:0] UNLOCK_CYCLES  = 7'd64;
  localparam logic [9:0] LOCK_LOW       = 10'd1;
  localparam logic [9:0] LOCK_HIGH      = 10'd1022;
  localparam logic [5:0] POWER_ON_WAIT  = 6'd50;    // cycles from the reset release to the first wake

  localparam int FRAC = 5;
  localparam int ACC_BITS = 10 + FRAC;
  localparam logic [FRAC-1:0] HALF = 5'b10000;
  localparam logic [ACC_BITS-1:0] ACC_MAX = '1;

  typedef enum logic [2:0] {
    SLEEP  = 3'd0,
    SEARCH = 3'd1,
    TRIM   = 3'd2,
    PRESET = 3'd3,
    RELOCK = 3'd4,
    LOOP   = 3'd5,
    FAIL   = 3'd6,
    WAIT   = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    COUNT_IDLE,
    COUNT_SETTLE,
    COUNT_WINDOW,
    COUNT_WAIT
  } count_phase_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // POWER-ON WAIT
  // The bias starts and the band DAC gate charges through the filter's bypass in this time, so no
  // wake comes before it ends and no count reads a gate still charging.
  logic [5:0] wait_count;
  logic       powered;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) wait_count <= '0;
    else if (!powered) wait_count <= wait_count + 1'b1;

  assign powered = wait_count == POWER_ON_WAIT - 6'd1;

  // GEAR SYNCHRONISER
  logic gear_meta;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) {gear_sync, gear_meta} <= '0;
    else {gear_sync, gear_meta} <= {gear_meta, gear};

  // REGISTERS
  logic       ctrl_enable;
  logic       ctrl_standby;
  logic [4:0] ctrl_n;
  logic       codes_override;
  logic       fine_override;
  logic [2:0] ki_track_shift;
  logic [3:0] lock_window;
  logic       calibrated;
  logic       search_fail;
  logic       bad_write;
  state_t     state;

  logic       calibrating;
  logic [4:0] write_n;
  logic       write_ctrl, write_codes, write_fine, write_loop;
  logic       next_enable, next_standby, active;
  logic [4:0] next_n;
  logic       n_change;

  assign calibrating = (state == SEARCH) || (state == TRIM) || (state == PRESET) || (state == RELOCK);
  assign write_n = reg_wdata[6:2];
  assign write_ctrl = reg_write && reg_addr == ADDR_CTRL && write_n >= 5'd12 && write_n <= 5'd20;
  assign write_codes = reg_write && reg_addr == ADDR_CODES && !calibrating;
  assign write_fine = reg_write && reg_addr == ADDR_FINE && !calibrating;
  assign write_loop = reg_write && reg_addr == ADDR_LOOP && !calibrating;

  // The sequencer acts on the CTRL value being written, so a wake starts on the
  // edge that writes it.
  assign next_enable = write_ctrl ? reg_wdata[0] : ctrl_enable;
  assign next_standby = write_ctrl ? reg_wdata[1] : ctrl_standby;
  assign next_n = write_ctrl ? write_n : ctrl_n;
  assign active = next_enable && !next_standby;
  assign n_change = write_ctrl && write_n != ctrl_n;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ctrl_enable    <= 1'b0;
      ctrl_standby   <= 1'b0;
      ctrl_n         <= 5'd20;
      codes_override <= 1'b0;
      fine_override  <= 1'b0;
      ki_track_shift <= 3'd0;
      lock_window    <= 4'd7;
      bad_write      <= 1'b0;
    end else if (reg_write) begin
      bad_write <= !(write_ctrl || write_codes || write_fine || write_loop);
      if (write_ctrl) {ctrl_n, ctrl_standby, ctrl_enable} <= reg_wdata[6:0];
      if (write_codes) codes_override <= reg_wdata[15];
      if (write_fine) fine_override <= reg_wdata[15];
      if (write_loop) {lock_window, ki_track_shift} <= {reg_wdata[7:4], reg_wdata[2:0]};
    end

  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {9'd0, ctrl_n, ctrl_standby, ctrl_enable};
      ADDR_STATUS: reg_rdata = {7'd0, bad_write, calibrated, state, gear_sync, fine_limit, search_fail, locked};
      ADDR_CODES:  reg_rdata = {codes_override, 6'd0, gain, band};
      ADDR_FINE:   reg_rdata = {fine_override, 5'd0, fine};
      ADDR_LOOP:   reg_rdata = {8'd0, lock_window, 1'b0, ki_track_shift};
      default:     reg_rdata = 16'd0;
    endcase

  // FREQUENCY COUNTER (fdiv domain)
  logic       div_hold;
  logic       fdiv_clear;
  logic       count_request;
  logic       request_meta, request_sync;
  logic       count_ack;
  logic [9:0] fdiv_count;

  // The counter is cleared while the divider is held in restart, when fdiv does
  // not toggle. Its release follows a reference edge and comes at least N ring
  // periods before the first divider edge, so the clear needs no synchroniser.
  assign fdiv_clear = div_hold | ~reset_n;

  always_ff @(posedge fdiv or posedge fdiv_clear)
    if (fdiv_clear) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      count_ack    <= 1'b0;
      fdiv_count   <= '0;
    end else begin
      request_meta <= count_request;
      request_sync <= request_meta;
      count_ack    <= request_sync;
      if (!request_sync && fdiv_count != '1) fdiv_count <= fdiv_count + 1'b1;
    end

  // FREQUENCY COUNTER (reference side)
  count_phase_t count_phase;
  logic [9:0]   count_timer;
  logic [9:0]   count_length;
  logic         ack_meta, ack_sync;
  logic         count_ready;
  logic [9:0]   count_value;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) {ack_sync, ack_meta} <= '0;
    else {ack_sync, ack_meta} <= {ack_meta, count_ack};

  // The two edges that carry the request into the fdiv domain are counted after the window closes.
  assign count_ready = count_phase == COUNT_WAIT && ack_sync == count_request;
  assign count_value = fdiv_count < 10'd2 ? 10'd0 : fdiv_count - 10'd2;

  // INTEGRAL PATH
  logic [ACC_BITS-1:0] acc;
  logic [9:0]          ki_track;                // tracking Ki in 32nds of a fine LSB
  logic [ACC_BITS:0]   ki_step;
  logic [ACC_BITS:0]   acc_up, acc_down;
  logic [ACC_BITS-1:0] acc_next;
  logic [9:0]          fine_next;
  logic                hand_down, hand_up;
  logic [ACC_BITS-1:0] acc_loop;
  logic                at_end;
  logic                fast_step;
  logic                slew_assist;

  assign fine = acc[ACC_BITS-1:FRAC];

  // OSCILLATOR CODE LINES
  assign band_n = ~band;
  assign fine_n = ~fine[5:0];

  always_comb begin
    for (int unit = 0; unit < 15; unit++) fine_on[unit] = fine[9:6] > 4'(unit);
    for (int unit = 1; unit < 16; unit++) fine_off[unit] = fine[9:6] < 4'(unit);
    for (int unit = 0; unit < 16; unit++) fine_sel[unit] = fine[9:6] == 4'(unit);
  end

  assign ki_track = 10'd1 << ki_track_shift;
  assign ki_step = (fast_step || slew_assist) ? {3'd0, ki_track, 3'd0} : {6'd0, gear_sync ? ki_track : ki_track << 1};
  assign acc_up = {1'b0, acc} + ki_step;
  assign acc_down = {1'b0, acc} - ki_step;
  assign acc_next = late ? (acc_up[ACC_BITS] ? ACC_MAX : acc_up[ACC_BITS-1:0])
                         : (acc_down[ACC_BITS] ? '0 : acc_down[ACC_BITS-1:0]);
  assign fine_next = acc_next[ACC_BITS-1:FRAC];

  // fine band handover, unless CODES holds the band
  assign hand_down = !codes_override && fine_next < HANDOVER_LOW && band != 6'd0;
  assign hand_up = !codes_override && fine_next > HANDOVER_HIGH && band != 6'd63;
  assign acc_loop = hand_down ? acc_next + {BAND_STEP_FINE, 5'd0}
                  : hand_up ? acc_next - {BAND_STEP_FINE, 5'd0} : acc_next;
  assign at_end = acc_loop[ACC_BITS-1:FRAC] == 10'd0 || acc_loop[ACC_BITS-1:FRAC] == 10'd1023;

  // FINE SEARCH FROM THE BBPD SIGN
  logic signed [11:0] sar_base;
  logic [9:0]         sar_result;
  logic [9:0]         sar_mask;
  logic [4:0]         sar_timer;
  logic               sar_repeat;
  logic [5:0]         sar_band;                 // band of the held codes in the drift search
  logic [9:0]         sar_kept;
  logic [9:0]         sar_next_trial;
  logic [9:0]         sar_final;
  logic               sar_low, sar_high;
  logic [15:0]        drift_next, drift_final, drift_first;

  function automatic logic [9:0] fine_clip(input logic signed [11:0] code);
    if (code < 0) return 10'd0;
    if (code > 12'sd1023) return 10'd1023;
    return code[9:0];
  endfunction

  // A drift search trial beyond 128 codes of either end is taken on the next band with the
  // fine code moved by the nominal band step, so one pass covers the held code -256 to +255.
  function automatic logic [15:0] drift_codes(input logic signed [11:0] code, input logic [5:0] held_band,
                                              input logic hold_band);
    if (!hold_band && code < signed'({2'b00, EDGE_MARGIN}) && held_band != 6'd0)
      return {held_band - 6'd1, fine_clip(code + signed'({2'b00, BAND_STEP_FINE}))};
    if (!hold_band && code > signed'({2'b00, 10'd1023 - EDGE_MARGIN}) && held_band != 6'd63)
      return {held_band + 6'd1, fine_clip(code - signed'({2'b00, BAND_STEP_FINE}))};
    return {held_band, fine_clip(code)};
  endfunction

  // Cycles a drift search trial is held before its BBPD decision, by the size of the step that
  // led to it. The error left from a step decays by about 0.7 a cycle in acquisition, so a big
  // step waits longer, and no decision is in doubt beyond about 6 codes of the answer.
  function automatic logic [4:0] drift_wait(input logic [9:0] step);
    case (step)
      10'h100: return 5'd11;
      10'h080: return 5'd9;
      10'h040: return 5'd7;
      10'h020: return 5'd5;
      10'h010: return 5'd3;
      default: return 5'd1;
    endcase
  endfunction

  // late: the divider edge came after the reference edge, so the ring is slow and the bit is kept
  assign sar_kept = late ? (sar_result | sar_mask) : sar_result;
  assign sar_next_trial = fine_clip(sar_base + signed'({2'b00, sar_kept | (sar_mask >> 1)}));
  assign sar_final = fine_clip(sar_base + signed'({2'b00, sar_kept}));
  assign sar_low = sar_final < EDGE_MARGIN && band != 6'd0;
  assign sar_high = sar_final > 10'd1023 - EDGE_MARGIN && band != 6'd63;
  assign drift_next = drift_codes(sar_base + signed'({2'b00, sar_kept | (sar_mask >> 1)}), sar_band, codes_override);
  assign drift_final = drift_codes(sar_base + signed'({2'b00, sar_kept}), sar_band, codes_override);

  // first trial when a run of one BBPD sign starts the search: that sign decides the top bit
  assign drift_first = drift_codes(signed'({2'b00, fine}) - 12'sd256 + (late ? 12'sd384 : 12'sd128), band,
                                   codes_override);

  // GAIN TRIM ARITHMETIC
  // The code is picked to bring (up - down) / (up + down) nearest to g = 7/40, that is
  // 40 (up - down) (code + 4) against 7 (up + down) (code_used + 4). Taking the sum of
  // the counts for 2 M keeps the target right when the search band sits below the target.
  logic [2:0]         trim_step;
  logic [9:0]         trim_up;
  logic [9:0]         trim_dn;
  logic [3:0]         trim_index;
  logic signed [21:0] trim_value;
  logic signed [21:0] trim_target;
  logic signed [21:0] trim_slope;
  logic [21:0]        trim_best_error;
  logic [2:0]         trim_best;
  logic signed [21:0] trim_error_signed;
  logic [21:0]        trim_error;
  logic signed [11:0] trim_difference;
  logic [10:0]        trim_sum;
  logic signed [17:0] trim_forty;
  logic [13:0]        trim_seven_sum;
  logic [3:0]         trim_weight;              // code + 4 of the pair just counted
  logic               trim_better;
  logic [2:0]         trim_choice;

  assign trim_difference = signed'({2'b00, trim_up}) - signed'({2'b00, trim_dn});
  assign trim_sum = {1'b0, trim_up} + {1'b0, trim_dn};
  assign trim_forty = (18'(trim_difference) <<< 5) + (18'(trim_difference) <<< 3);
  assign trim_seven_sum = {trim_sum, 3'd0} - {3'd0, trim_sum};
  assign trim_weight = {1'b0, gain} + 4'd4;
  assign trim_error_signed = trim_value - trim_target;
  assign trim_error = trim_error_signed < 0 ? 22'(-trim_error_signed) : 22'(trim_error_signed);
  assign trim_better = trim_error < trim_best_error;
  assign trim_choice = trim_better ? trim_index[2:0] : trim_best;

  // SEARCH
  logic [5:0] search_mask;
  logic [5:0] search_result;
  logic       search_last;
  logic       search_slow;
  logic [5:0] search_kept;

  assign search_slow = count_value < SEARCH_COUNT;
  assign search_kept = search_slow ? (search_result | search_mask) : search_result;

  // LOCK DETECT SIGNALS
  logic       closed;
  logic       in_loop;
  logic       acq_timeout;
  logic       limit_hit;
  logic [5:0] window_cycles;                    // loop cycles since a wake or a drift search, up to FAST_WINDOW
  logic       relock_allowed;
  logic       lost;
  logic       drift_watch;                      // loop closed on held codes, no drift search yet
  logic       fast_armed;
  logic       late_last;
  logic [7:0] run_cycles;                       // BBPD decisions in a row with one sign
  logic       long_before;                      // the run before this one reached RUN_SLEW
  logic       drift_seen;

  assign in_loop = state == LOOP && closed;
  assign limit_hit = in_loop && at_end;
  assign relock_allowed = calibrated && !fine_override && !search_fail;

  // Only a fine limit or more than UNLOCK_CYCLES in acquisition starts a drift search on a running
  // loop, because its trials move the clock by up to 0.5%. A long run of one sign, or a long wait
  // for lock in tracking, is an integral still walking, which the slew assist or the walk ends.
  assign lost = acq_timeout || limit_hit;

  // For FAST_WINDOW loop cycles after a wake on held codes the integral steps eight times the
  // tracking Ki (a quarter code at reset), so a held code 3 codes off is taken out in about 16
  // cycles. A run of RUN_DRIFT decisions of one sign in that window then means a drifted ring,
  // and the drift search starts at once. The same window follows a drift search, whose result
  // can lie a few codes from where the loop settles in tracking. The window counts loop cycles
  // from its start and ends early at lock, which also ends the drift watch: a locked loop steps
  // at the tracking Ki, and its runs of one sign, up to 40 in a steady lock, start no search.
  assign fast_step = fast_armed && !locked && window_cycles < FAST_WINDOW;
  assign drift_seen = drift_watch && fast_step && in_loop && run_cycles >= RUN_DRIFT;

  // SLEW ASSIST
  // A supply ramp moves the ring by up to 0.12 fine code a cycle, four times the tracking Ki, so the
  // integral lags while the proportional path holds the phase on one side. After RUN_SLEW decisions
  // of one sign in lock or in tracking the integral steps eight times the tracking Ki until the sign
  // changes. A steady lock gives runs of up to 40, because at 1/32 the integral takes 32 cycles to walk
  // the fraction of one code before the DAC moves. The assist follows up to a quarter code a cycle, and
  // a faster drift builds phase error until the LSI returns to acquisition. A long run right after a
  // long run of the other sign is a ringing integral, not a drift, and gets no assist, because the
  // assist would add to each swing and pump the ringing up.
  assign slew_assist = (locked || gear_sync) && late == late_last && run_cycles >= RUN_SLEW && !long_before;

  // SEQUENCER
  logic awake;
  logic loop_request;
  logic lsi_hold;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state           <= SLEEP;
      awake           <= 1'b0;
      filter_on       <= 1'b0;
      div_hold        <= 1'b1;
      loop_request    <= 1'b0;
      lsi_hold        <= 1'b0;
      force_up        <= 1'b0;
      force_dn        <= 1'b0;
      band            <= 6'd32;
      gain            <= 3'd4;
      acc             <= {10'd512, HALF};
      n               <= 5'd20;
      calibrated      <= 1'b0;
      search_fail     <= 1'b0;
      fine_limit      <= 1'b0;
      count_phase     <= COUNT_IDLE;
      count_timer     <= '0;
      count_length    <= SEARCH_COUNT;
      count_request   <= 1'b0;
      search_mask     <= '0;
      search_result   <= '0;
      search_last     <= 1'b0;
      trim_step       <= '0;
      trim_up         <= '0;
      trim_dn         <= '0;
      trim_index      <= '0;
      trim_value      <= '0;
      trim_target     <= '0;
      trim_slope      <= '0;
      trim_best_error <= '0;
      trim_best       <= '0;
      sar_base        <= '0;
      sar_result      <= '0;
      sar_mask        <= '0;
      sar_timer       <= '0;
      sar_repeat      <= 1'b0;
      sar_band        <= '0;
      window_cycles   <= '0;
      drift_watch     <= 1'b0;
      fast_armed      <= 1'b0;
    end else begin

      // COUNT WINDOW: divider held to settle, window from its release, then the handshake
      case (count_phase)
        COUNT_SETTLE:
          if (count_timer == 10'd0) begin
            div_hold    <= 1'b0;
            count_phase <= COUNT_WINDOW;
            count_timer <= count_length - 1'b1;
          end else count_timer <= count_timer - 1'b1;
        COUNT_WINDOW:
          if (count_timer == 10'd0) begin
            count_request <= 1'b1;
            count_phase   <= COUNT_WAIT;
            count_timer   <= COUNT_TIMEOUT - 1'b1;
          end else count_timer <= count_timer - 1'b1;
        COUNT_WAIT:
          if (count_ready || count_timer == 10'd0) count_phase <= COUNT_IDLE;
          else count_timer <= count_timer - 1'b1;
        default: ;
      endcase

      if (!active) begin
        // STANDBY OR DISABLED: codes held, analog blocks off
        state         <= SLEEP;
        awake         <= 1'b0;
        div_hold      <= 1'b1;
        loop_request  <= 1'b0;
        lsi_hold      <= 1'b0;
        force_up      <= 1'b0;
        force_dn      <= 1'b0;
        count_phase   <= COUNT_IDLE;
        count_request <= 1'b0;
        drift_watch   <= 1'b0;
        fast_armed    <= 1'b0;
        if (n_change) calibrated <= 1'b0;
      end else if (!powered) begin
        // enabled before the power-on wait ends: held as in sleep until it does
        state <= WAIT;
      end else if (state == SLEEP || state == WAIT || n_change) begin
        // WAKE OR NEW RATIO
        awake           <= 1'b1;
        n               <= next_n;
        fine_limit      <= 1'b0;
        search_fail     <= 1'b0;
        force_up        <= 1'b0;
        force_dn        <= 1'b0;
        window_cycles   <= '0;
        drift_watch     <= 1'b0;
        fast_armed      <= 1'b0;
        if (n_change) calibrated <= 1'b0;
        // From sleep the divider leaves restart on the wake edge, one edge before the
        // ring starts; a running ring keeps it held for one edge as before.
        if ((calibrated && !n_change) || (codes_override && fine_override)) begin
          state        <= LOOP;
          filter_on    <= 1'b1;
          div_hold     <= awake;
          loop_request <= 1'b1;
          lsi_hold     <= 1'b0;
          count_phase  <= COUNT_IDLE;
          drift_watch  <= calibrated && !n_change && !fine_override;
          fast_armed   <= calibrated && !n_change && !fine_override;
        end else if (codes_override) begin
          state        <= PRESET;
          filter_on    <= 1'b1;
          div_hold     <= awake;
          loop_request <= 1'b1;
          lsi_hold     <= 1'b1;
          count_phase  <= COUNT_IDLE;
          sar_base     <= '0;
          sar_result   <= '0;
          sar_mask     <= 10'h200;
          sar_timer    <= SAR_CYCLES + 5'd1;
          sar_repeat   <= 1'b0;
          acc          <= {10'd512, HALF};
        end else begin
          state         <= SEARCH;
          loop_request  <= 1'b0;
          lsi_hold      <= 1'b0;
          search_mask   <= 6'b100000;
          search_result <= '0;
          search_last   <= 1'b0;
          band          <= 6'd32;
          acc           <= {SEARCH_FINE, HALF};
          div_hold      <= 1'b1;
          count_phase   <= COUNT_SETTLE;
          count_timer   <= SETTLE_CYCLES - 1'b1;
          count_length  <= SEARCH_COUNT;
          count_request <= 1'b0;
        end
      end else begin
        case (state)

          // BAND SEARCH: loop open, largest band whose count stays under M
          SEARCH:
            if (count_phase == COUNT_WAIT && !count_ready && count_timer == 10'd0) begin
              state       <= FAIL;
              search_fail <= 1'b1;
              band        <= search_result;
            end else if (count_ready) begin
              if (search_last || search_mask == 6'd1) begin
                band <= search_kept;
                if (search_last ? !search_slow : search_kept == 6'd63) begin
                  state       <= FAIL;
                  search_fail <= 1'b1;
                end else if (!search_last && search_kept == 6'd0) begin
                  // no trial band was slow: band 0 itself is counted before it is taken
                  search_last   <= 1'b1;
                  search_result <= '0;
                  search_mask   <= '0;
                  div_hold      <= 1'b1;
                  count_phase   <= COUNT_SETTLE;
                  count_timer   <= SETTLE_CYCLES - 1'b1;
                  count_request <= 1'b0;
                end else begin
                  state         <= TRIM;
                  trim_step     <= 3'd0;
                  gain          <= 3'd0;
                  force_up      <= 1'b1;
                  div_hold      <= 1'b1;
                  count_phase   <= COUNT_SETTLE;
                  count_timer   <= SETTLE_CYCLES - 1'b1;
                  count_length  <= TRIM_SHORT;
                  count_request <= 1'b0;
                end
              end else begin
                search_result <= search_kept;
                search_mask   <= search_mask >> 1;
                band          <= search_kept | (search_mask >> 1);
                div_hold      <= 1'b1;
                count_phase   <= COUNT_SETTLE;
                count_timer   <= SETTLE_CYCLES - 1'b1;
                count_request <= 1'b0;
              end
            end

          // GAIN TRIM: base pump forced up then down, at code 0 over 64 cycles, then at the
          // chosen code over 256 cycles
          TRIM:
            if (count_phase == COUNT_WAIT && !count_ready && count_timer == 10'd0) begin
              state       <= FAIL;
              search_fail <= 1'b1;
              force_up    <= 1'b0;
              force_dn    <= 1'b0;
            end else if ((trim_step == 3'd0 || trim_step == 3'd3) && count_ready) begin
              trim_up       <= count_value;
              trim_step     <= trim_step + 1'b1;
              force_up      <= 1'b0;
              force_dn      <= 1'b1;
              div_hold      <= 1'b1;
              count_phase   <= COUNT_SETTLE;
              count_timer   <= SETTLE_CYCLES - 1'b1;
              count_request <= 1'b0;
            end else if ((trim_step == 3'd1 || trim_step == 3'd4) && count_ready) begin
              trim_dn    <= count_value;
              trim_step  <= trim_step + 1'b1;
              force_dn   <= 1'b0;
              trim_index <= 4'd8;
            end else if (trim_step == 3'd2 || trim_step == 3'd5) begin
              if (trim_index == 4'd8) begin
                // code 7 when the forced counts give no gain at all
                trim_slope      <= 22'(trim_forty);
                trim_value      <= 22'(trim_forty) <<< 2;
                trim_target     <= signed'({4'd0, 18'(trim_seven_sum) * 18'(trim_weight)});
                trim_best_error <= '1;
                trim_best       <= 3'd7;
                trim_index      <= trim_difference > 0 ? 4'd0 : 4'd9;
              end else if (trim_index == 4'd9 || trim_index == 4'd7) begin
                gain <= trim_index == 4'd9 ? 3'd7 : trim_choice;
                if (trim_step == 3'd2) begin
                  trim_step     <= 3'd3;
                  force_up      <= 1'b1;
                  div_hold      <= 1'b1;
                  count_phase   <= COUNT_SETTLE;
                  count_timer   <= SETTLE_CYCLES - 1'b1;
                  count_length  <= TRIM_LONG;
                  count_request <= 1'b0;
                end else begin
                  // close the loop through a divider restart into the fine preset
                  state        <= PRESET;
                  filter_on    <= 1'b1;
                  div_hold     <= 1'b1;
                  loop_request <= 1'b1;
                  lsi_hold     <= 1'b1;
                  sar_base     <= '0;
                  sar_result   <= '0;
                  sar_mask     <= 10'h200;
                  sar_timer    <= SAR_CYCLES + 5'd1;
                  sar_repeat   <= 1'b0;
                  acc          <= {10'd512, HALF};
                end
              end else begin
                trim_best_error <= trim_better ? trim_error : trim_best_error;
                trim_best       <= trim_choice;
                trim_value      <= trim_value + trim_slope;
                trim_index      <= trim_index + 1'b1;
              end
            end

          // FINE PRESET: loop closed in acquisition, fine code from the BBPD sign
          PRESET: begin
            div_hold <= 1'b0;
            if (sar_timer != 5'd0) sar_timer <= sar_timer - 1'b1;
            else if (sar_mask != 10'd1) begin
              sar_result <= sar_kept;
              sar_mask   <= sar_mask >> 1;
              acc        <= {sar_next_trial, HALF};
              sar_timer  <= SAR_CYCLES - 5'd1;
            end else if ((sar_low || sar_high) && !sar_repeat && !codes_override) begin
              // near an end: one band step that way and one more search
              band       <= sar_low ? band - 1'b1 : band + 1'b1;
              sar_repeat <= 1'b1;
              sar_result <= '0;
              sar_timer  <= SAR_CYCLES - 5'd1;
              sar_base   <= '0;
              sar_mask   <= 10'h200;
              acc        <= {10'd512, HALF};
            end else begin
              acc             <= {sar_final, HALF};
              state           <= LOOP;
              lsi_hold        <= 1'b0;
              window_cycles   <= '0;
              calibrated      <= 1'b1;
            end
          end

          // DRIFT SEARCH: the same search around the held codes, each bit held by drift_wait
          RELOCK: begin
            div_hold <= 1'b0;
            if (sar_timer != 5'd0) sar_timer <= sar_timer - 1'b1;
            else if (sar_mask != 10'd1) begin
              sar_result <= sar_kept;
              sar_mask   <= sar_mask >> 1;
              band       <= drift_next[15:10];
              acc        <= {drift_next[9:0], HALF};
              sar_timer  <= drift_wait(sar_mask >> 1);
            end else begin
              band            <= drift_final[15:10];
              acc             <= {drift_final[9:0], HALF};
              state           <= LOOP;
              lsi_hold        <= 1'b0;
              window_cycles   <= '0;
              fast_armed      <= 1'b1;
              if (drift_final[9:0] == 10'd0 || drift_final[9:0] == 10'd1023) search_fail <= 1'b1;
            end
          end

          // ACQUIRE AND TRACK
          LOOP: begin
            div_hold <= 1'b0;
            if (in_loop) begin
              acc <= acc_loop;
              if (hand_down) band <= band - 1'b1;
              if (hand_up) band <= band + 1'b1;
              if (at_end) fine_limit <= 1'b1;
            end
            if (locked) begin
              drift_watch <= 1'b0;
              fast_armed  <= 1'b0;
            end else if (in_loop && window_cycles != FAST_WINDOW) window_cycles <= window_cycles + 1'b1;
            if (in_loop && (lost || drift_seen) && relock_allowed) begin
              // drift search around the held codes
              state       <= RELOCK;
              lsi_hold    <= 1'b1;
              drift_watch <= 1'b0;
              fast_armed  <= 1'b0;
              sar_base    <= signed'({2'b00, fine}) - 12'sd256;
              sar_band    <= band;
              if (drift_seen && !lost) begin
                sar_result <= late ? 10'h100 : 10'h000;
                sar_mask   <= 10'h080;
                sar_timer  <= drift_wait(10'h080);
                band       <= drift_first[15:10];
                acc        <= {drift_first[9:0], HALF};
              end else begin
                sar_result <= '0;
                sar_mask   <= 10'h100;
                sar_timer  <= drift_wait(10'h100);
              end
            end
          end

          // FAILED SEARCH: ring runs on the nearest band, loop open
          FAIL: begin
            div_hold     <= 1'b0;
            loop_request <= 1'b0;
          end

          default: state <= SLEEP;
        endcase
      end

      // REGISTER WRITES OF THE CODES, which win over the sequencer
      if (write_codes) begin
        band <= reg_wdata[5:0];
        gain <= reg_wdata[8:6];
      end
      if (write_fine) acc <= {reg_wdata[9:0], HALF};
    end

  // WAKE AND LOOP CLOSING
  logic pfd_free;
  logic running;

  // The ring and the divider start together one edge after the wake, with the
  // divider already out of restart, so the divider counts from the ring's first
  // edge and its first count takes up the ring's start-up delay.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) running <= 1'b0;
    else running <= awake;

  // Released on the falling edge after the divider restart and the ring start,
  // so the PFD never pairs the first divider edge with a reference edge from
  // before it.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) pfd_free <= 1'b0;
    else pfd_free <= loop_request & ~div_hold & running;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) closed <= 1'b0;
    else closed <= active & ~pfd_rst;

  assign osc_en = awake & running;
  assign div_en = awake & running;
  assign pump_en = awake;
  assign div_restart = div_hold;
  assign pfd_rst = ~(pfd_free & awake & loop_request);
  assign lsi_preset_acq = pfd_rst | lsi_hold;

  // BBPD RUN LENGTH
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      late_last   <= 1'b0;
      run_cycles  <= '0;
      long_before <= 1'b0;
    end else begin
      late_last <= late;
      if (!in_loop || late != late_last) run_cycles <= 8'd1;
      else if (run_cycles != '1) run_cycles <= run_cycles + 1'b1;
      if (!in_loop) long_before <= 1'b0;
      else if (late != late_last) long_before <= run_cycles >= RUN_SLEW;
    end

  // LOCK DETECT
  // The integral's mean is compared over the two halves of the lock window in tracking. Both halves have
  // the same length, so their sums are compared instead: the means lie within one fine code when the sums
  // differ by at most the half window times 32, one code in accumulator units. The window slides by a
  // quarter, so a noiseless integral ringing in a limit cycle is seen near its turning points sooner.
  localparam int QUARTER_BITS = ACC_BITS + 6;   // a quarter window of up to 64 cycles

  logic [6:0]              quarter_cycles;      // 4 (lock_window + 1)
  logic [6:0]              quarter_count;
  logic [QUARTER_BITS-1:0] quarter_sum, quarter_next;
  logic [QUARTER_BITS-1:0] quarter_old, quarter_middle, quarter_last;   // the three quarters before, oldest first
  logic [1:0]              quarters_held;       // whole quarters in tracking before this one, up to 3
  logic [2:0]              quarters_in_range;   // fine within LOCK_LOW to LOCK_HIGH through each of them
  logic                    quarter_in_range, in_range_next;
  logic                    quarter_end;
  logic [QUARTER_BITS:0]   first_half, second_half;
  logic [QUARTER_BITS+1:0] half_difference;
  logic [QUARTER_BITS:0]   half_distance;
  logic                    means_close;
  logic                    window_ready;
  logic [6:0]              acq_count;

  assign quarter_cycles = {1'b0, lock_window, 2'd0} + 7'd4;
  assign quarter_next = quarter_sum + QUARTER_BITS'(acc);
  assign in_range_next = quarter_in_range && fine >= LOCK_LOW && fine <= LOCK_HIGH;
  assign quarter_end = quarter_count >= quarter_cycles - 7'd1;
  assign first_half = {1'b0, quarter_old} + {1'b0, quarter_middle};
  assign second_half = {1'b0, quarter_last} + {1'b0, quarter_next};
  assign half_difference = {1'b0, second_half} - {1'b0, first_half};
  assign half_distance = half_difference[QUARTER_BITS+1] ? (QUARTER_BITS+1)'(-half_difference)
                                                          : half_difference[QUARTER_BITS:0];
  assign means_close = half_distance <= {{(QUARTER_BITS-12){1'b0}}, quarter_cycles, 6'd0};
  assign window_ready = quarter_end && quarters_held == 2'd3 && quarters_in_range == 3'b111 && in_range_next;
  assign acq_timeout = acq_count > UNLOCK_CYCLES;

  // A LOOP write restarts the window, so a new lock_window never compares halves of two lengths.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      quarter_count     <= '0;
      quarter_sum       <= '0;
      quarter_in_range  <= 1'b1;
      quarter_old       <= '0;
      quarter_middle    <= '0;
      quarter_last      <= '0;
      quarters_held     <= '0;
      quarters_in_range <= '0;
    end else if (!in_loop || !gear_sync || write_loop) begin
      quarter_count    <= '0;
      quarter_sum      <= '0;
      quarter_in_range <= 1'b1;
      quarters_held    <= '0;
    end else if (quarter_end) begin
      quarter_count     <= '0;
      quarter_sum       <= '0;
      quarter_in_range  <= 1'b1;
      {quarter_old, quarter_middle, quarter_last} <= {quarter_middle, quarter_last, quarter_next};
      quarters_in_range <= {quarters_in_range[1:0], in_range_next};
      if (quarters_held != 2'd3) quarters_held <= quarters_held + 1'b1;
    end else begin
      quarter_count    <= quarter_count + 1'b1;
      quarter_sum      <= quarter_next;
      quarter_in_range <= in_range_next;
    end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) acq_count <= '0;
    else if (!in_loop || gear_sync) acq_count <= '0;
    else if (!acq_timeout) acq_count <= acq_count + 1'b1;

  // Lock holds until a loss of lock, a failed search or the end of the loop state.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) locked <= 1'b0;
    else if (!in_loop || limit_hit || acq_timeout || search_fail) locked <= 1'b0;
    else if (gear_sync && !write_loop && window_ready && means_close) locked <= 1'b1;

endmodule
