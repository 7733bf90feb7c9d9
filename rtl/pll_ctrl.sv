// ---------------------------------------------------------------------------
// pll_ctrl.sv: sequencer, calibration, lock detection and registers
// ---------------------------------------------------------------------------

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       stby,
  input  logic       fdiv,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic       boost,
  output logic [1:0] preset,
  output logic [3:0] p,
  output logic [1:0] s,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_pfd,
  output logic       en_cp,
  output logic       rst_div,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_DIV      = 4'h1;
  localparam logic [3:0] ADDR_BAND     = 4'h2;
  localparam logic [3:0] ADDR_BAND_OVR = 4'h3;
  localparam logic [3:0] ADDR_ICP      = 4'h4;
  localparam logic [3:0] ADDR_ICP_OVR  = 4'h5;
  localparam logic [3:0] ADDR_SETTLE   = 4'h6;
  localparam logic [3:0] ADDR_TOL      = 4'h7;
  localparam logic [3:0] ADDR_BOOST    = 4'h8;
  localparam logic [3:0] ADDR_WAKE     = 4'h9;
  localparam logic [3:0] ADDR_GAIN     = 4'hA;
  localparam logic [3:0] ADDR_DELTA    = 4'hB;
  localparam logic [3:0] ADDR_STATUS   = 4'hC;
  localparam logic [3:0] ADDR_STATE    = 4'hD;
  localparam logic [3:0] ADDR_ACQUIRE  = 4'hE;

  localparam logic [1:0] PRESET_OFF  = 2'b00;
  localparam logic [1:0] PRESET_LOW  = 2'b01;
  localparam logic [1:0] PRESET_MID  = 2'b10;
  localparam logic [1:0] PRESET_HIGH = 2'b11;

  localparam int          BIAS_CYCLES   = 16;
  localparam logic [10:0] SEARCH_WINDOW = 11'd128;
  localparam logic [10:0] FINE_WINDOW   = 11'd512;
  localparam logic [10:0] GAIN_WINDOW   = 11'd1024;
  localparam logic [10:0] LOCK_WINDOW   = 11'd128;
  localparam logic [12:0] TARGET_COUNT  = 13'd128;
  localparam logic [12:0] FINE_TARGET   = 13'd512;

  // register reset values
  localparam logic [3:0] P_DEFAULT      = 4'd5;
  localparam logic [1:0] S_DEFAULT      = 2'd0;
  localparam logic [7:0] SETTLE_DEFAULT = 8'd32;
  localparam logic [3:0] TOL_DEFAULT    = 4'd3;
  localparam logic [3:0] LOL_DEFAULT    = 4'd2;
  localparam logic [7:0] BOOST_DEFAULT  = 8'd36;
  localparam logic [3:0] WAKE_DEFAULT   = 4'd2;

  // Windows allowed from the loop close to lock. Every close of the logic
  // bench (model, tt, ss_hot and ff_cold files, wake and cold start at N = 18,
  // 20 and 22) locks at the end of window 5, so 16 leaves eleven of margin.
  localparam logic [7:0] ACQUIRE_DEFAULT = 8'd16;

  // The first window after the loop closes reads two counts short, because
  // the divider's first edge comes one period after its release and the count
  // is read 1.5 periods late. Its difference is carried with this added.
  localparam logic signed [12:0] START_COUNTS = 13'sd2;

  // Target of (12 + icp) * dC in units of 8 counts, dC being the count gained
  // over 1024 cycles from the 0.45 to the 0.55 VDD preset. The pump gives
  // Icp R = (12 + icp) VDD / 40 by construction and the filter's |Z| at 2.5 MHz
  // is R within 1.2% at every corner (C2 of 0.29 to 0.35 pF against C1 of 21
  // to 27 pF), so the product is 2 pi 2.5 MHz 40 102.4 / f_ref = 1287.
  localparam logic [7:0] GAIN_DEFAULT   = 8'd161;

  // icp = multiplier - 12; the scan runs one code past each end to detect
  // a calibration that saturates
  localparam logic [5:0] MULTIPLIER_FIRST = 6'd11;
  localparam logic [5:0] MULTIPLIER_LAST  = 6'd44;

  typedef enum logic [2:0] {
    ST_START   = 3'd0,
    ST_SEARCH  = 3'd1,
    ST_GAIN    = 3'd2,
    ST_SOLVE   = 3'd3,
    ST_PARK    = 3'd4,
    ST_CLOSE   = 3'd5,
    ST_TRACK   = 3'd6,
    ST_STANDBY = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    STEP_SAR    = 2'd0,
    STEP_CENTRE = 2'd1,
    STEP_WALK   = 2'd2
  } search_step_t;

  // ==========================================================================
  // Reset and standby synchronisers
  // ==========================================================================

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  logic [1:0] stby_pipe;
  logic       standby;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) stby_pipe <= 2'b00;
    else          stby_pipe <= {stby_pipe[0], stby};

  assign standby = stby_pipe[1];

  // ==========================================================================
  // fdiv count
  // ==========================================================================

  logic [11:0] fdiv_count;

  fdiv_counter #(.WIDTH(12)) counter (
    .fdiv       (fdiv),
    .fdiv_rst_n (reset_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (reset_n),
    .count      (fdiv_count)
  );

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic       boost_en, lol_recal;
  logic [3:0] div_p;
  logic [1:0] div_s;
  logic [4:0] band_found, band_ovr, icp_found, icp_ovr;
  logic       band_ovr_en, icp_ovr_en;
  logic [7:0] settle_cycles, boost_cycles, gain_target, acquire_windows;
  logic [3:0] search_tol, lol_limit, wake_cycles;
  logic       cal_valid, reg_err;
  logic [7:0] gain_report;
  state_t     state;

  // ---- write check ---------------------------------------------------------

  logic [5:0] n_written;
  logic       div_legal, write_legal, write_accept, write_refuse, mode_change;

  assign n_written = {reg_wdata[3:0], 2'b00} + {4'b0000, reg_wdata[5:4]};
  assign div_legal = reg_wdata[7:6] == 2'b00
                   && {2'b00, reg_wdata[5:4]} < reg_wdata[3:0]
                   && n_written >= 6'd18 && n_written <= 6'd22;

  logic ctrl_legal, override_legal, nonzero_legal, tol_legal, wake_legal, acquire_legal;

  assign ctrl_legal     = reg_wdata[7:3] == '0;
  assign override_legal = reg_wdata[6:5] == '0;
  assign nonzero_legal  = reg_wdata != '0;
  assign tol_legal      = reg_wdata[7:4] != '0;
  assign wake_legal     = reg_wdata[7:4] == '0 && reg_wdata[3:0] != '0;
  assign acquire_legal  = reg_wdata >= 8'd4;

  always_comb
    case (reg_addr)
      ADDR_CTRL:                   write_legal = ctrl_legal;
      ADDR_DIV:                    write_legal = div_legal;
      ADDR_BAND_OVR, ADDR_ICP_OVR: write_legal = override_legal;
      ADDR_SETTLE, ADDR_GAIN:      write_legal = nonzero_legal;
      ADDR_TOL:                    write_legal = tol_legal;
      ADDR_BOOST, ADDR_STATUS:     write_legal = 1'b1;
      ADDR_WAKE:                   write_legal = wake_legal;
      ADDR_ACQUIRE:                write_legal = acquire_legal;
      default:                     write_legal = 1'b0;
    endcase

  assign write_accept = reg_we && write_legal;
  assign write_refuse = reg_we && !write_legal;
  assign mode_change  = write_accept
                      && (reg_addr == ADDR_DIV || (reg_addr == ADDR_CTRL && reg_wdata[2]));

  // ---- read mux -------------------------------------------------------------

  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {6'b0, lol_recal, boost_en};
      ADDR_DIV:      reg_rdata = {2'b0, div_s, div_p};
      ADDR_BAND:     reg_rdata = {3'b0, band_found};
      ADDR_BAND_OVR: reg_rdata = {band_ovr_en, 2'b0, band_ovr};
      ADDR_ICP:      reg_rdata = {3'b0, icp_found};
      ADDR_ICP_OVR:  reg_rdata = {icp_ovr_en, 2'b0, icp_ovr};
      ADDR_SETTLE:   reg_rdata = settle_cycles;
      ADDR_TOL:      reg_rdata = {lol_limit, search_tol};
      ADDR_BOOST:    reg_rdata = boost_cycles;
      ADDR_WAKE:     reg_rdata = {4'b0, wake_cycles};
      ADDR_GAIN:     reg_rdata = gain_target;
      ADDR_DELTA:    reg_rdata = gain_report;
      ADDR_STATUS:   reg_rdata = {3'b0, reg_err, cal_valid, cal_fail, lol, lock};
      ADDR_STATE:    reg_rdata = {5'b0, state};
      ADDR_ACQUIRE:  reg_rdata = acquire_windows;
      default:       reg_rdata = 8'h00;
    endcase

  assign p = div_p;
  assign s = div_s;

  // ==========================================================================
  // Window arithmetic
  // ==========================================================================

  logic               measuring;
  logic [10:0]        timer;
  logic [11:0]        window_base, window_count;
  logic               window_end;
  logic signed [12:0] window_error;
  logic [11:0]        error_size;
  logic               fine;

  search_step_t       search_step;

  assign fine         = state == ST_SEARCH && search_step != STEP_SAR;
  assign window_count = fdiv_count - window_base;
  assign window_end   = measuring && timer == '0;
  assign window_error = $signed({1'b0, window_count}) - $signed(fine ? FINE_TARGET : TARGET_COUNT);
  assign error_size   = window_error < 0 ? 12'(-window_error) : 12'(window_error);

  // ---- band search ----------------------------------------------------------

  // A 128-cycle count can read one high or one low with the phase at which
  // its window opens, so two bands either side of the target can read the
  // same error. The final choice is therefore made on 512-cycle counts, from
  // the successive-approximation result towards the target until the sign
  // of the error changes. A band that reads no farther on the same side is
  // taken, because on a monotonic table it lies nearer the target.
  logic [4:0]         trial, sar_bit, result_next, best_band, walk_next;
  logic [11:0]        best_error;
  logic               walk_down, walk_end, fast, same_side, take;

  assign result_next = window_count <= 12'd128 ? trial : trial & ~sar_bit;
  assign fast        = window_error > 0;
  assign same_side   = window_error != 0 && fast == walk_down;
  assign take        = error_size < best_error || (error_size == best_error && same_side);
  assign walk_end    = walk_down ? trial == 5'd0 : trial == 5'd31;
  assign walk_next   = walk_down ? trial - 1'b1 : trial + 1'b1;

  // ---- gain and pump code ---------------------------------------------------

  logic               gain_step;
  logic [11:0]        count_low;
  logic signed [12:0] gain_delta, gain_measured;
  logic signed [19:0] product, solve_error;
  logic [19:0]        solve_size, solve_best;
  logic [5:0]         multiplier, best_multiplier, multiplier_next;

  assign gain_measured   = $signed({1'b0, window_count}) - $signed({1'b0, count_low});
  assign solve_error     = product - $signed({9'b0, gain_target, 3'b000});
  assign solve_size      = solve_error < 0 ? 20'(-solve_error) : 20'(solve_error);
  assign multiplier_next = solve_size < solve_best ? multiplier : best_multiplier;

  // ---- lock -----------------------------------------------------------------

  // The difference is carried from the close on, locked or not, and rebased
  // when lock is declared. Unlocked, a window that ends the allowed run
  // without lock fires lol as well.
  logic [1:0]         exact_run;
  logic               first_window, lock_next;
  logic [7:0]         unlocked_windows;
  logic signed [4:0]  carry;
  logic signed [12:0] window_slip, carry_next;
  logic [12:0]        carry_size;
  logic               carry_fire, acquire_fire, lol_fire;

  assign window_slip  = window_error + (first_window ? START_COUNTS : 13'sd0);
  assign carry_next   = $signed(13'(carry)) + window_slip;
  assign carry_size   = carry_next < 0 ? 13'(-carry_next) : 13'(carry_next);
  assign lock_next    = !lock && window_error == 0 && exact_run == 2'd3;
  assign carry_fire   = carry_size >= {9'b0, lol_limit};
  assign acquire_fire = !lock && !lock_next
                      && {1'b0, unlocked_windows} + 9'd1 >= {1'b0, acquire_windows};
  assign lol_fire     = state == ST_TRACK && window_end && (carry_fire || acquire_fire);

  // ---- wake and boost -------------------------------------------------------

  logic [3:0]         wake_count;
  logic [7:0]         boost_timer;
  logic               pfd_want, boost_want, boost_hold;
  logic               restart;

  // A recalibration request, an accepted divide write or a loss of lock with
  // recalibration enabled restarts the calibration from any active state.
  assign restart = (mode_change && state != ST_START && state != ST_STANDBY)
                 || (lol_fire && lol_recal);

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      boost_en      <= 1'b1;
      lol_recal     <= 1'b0;
      div_p         <= P_DEFAULT;
      div_s         <= S_DEFAULT;
      band_found    <= 5'd16;
      band_ovr      <= 5'd16;
      band_ovr_en   <= 1'b0;
      icp_found     <= 5'd16;
      icp_ovr       <= 5'd16;
      icp_ovr_en    <= 1'b0;
      settle_cycles <= SETTLE_DEFAULT;
      search_tol    <= TOL_DEFAULT;
      lol_limit     <= LOL_DEFAULT;
      boost_cycles  <= BOOST_DEFAULT;
      wake_cycles   <= WAKE_DEFAULT;
      acquire_windows <= ACQUIRE_DEFAULT;
      gain_target   <= GAIN_DEFAULT;
      gain_report   <= 8'd0;
      cal_valid     <= 1'b0;
      cal_fail      <= 1'b0;
      reg_err       <= 1'b0;
      lock          <= 1'b0;
      lol           <= 1'b0;

      state         <= ST_START;
      en_bias       <= 1'b0;
      en_vco        <= 1'b0;
      en_cp         <= 1'b0;
      rst_div       <= 1'b1;
      preset        <= PRESET_MID;
      band          <= 5'd16;
      icp           <= 5'd16;
      pfd_want      <= 1'b0;
      boost_want    <= 1'b0;

      measuring     <= 1'b0;
      timer         <= 11'(BIAS_CYCLES - 1);
      window_base   <= '0;
      search_step   <= STEP_SAR;
      trial         <= 5'd16;
      sar_bit       <= 5'd16;
      best_band     <= '0;
      best_error    <= '1;
      walk_down     <= 1'b0;
      gain_step     <= 1'b0;
      count_low     <= '0;
      gain_delta    <= '0;
      product       <= '0;
      solve_best    <= '1;
      multiplier    <= MULTIPLIER_FIRST;
      best_multiplier <= MULTIPLIER_FIRST;
      exact_run     <= '0;
      first_window  <= 1'b0;
      unlocked_windows <= '0;
      carry         <= '0;
      wake_count    <= '0;
      boost_timer   <= '0;
    end else begin

      // ---- register writes ---------------------------------------------------

      if (write_accept)
        case (reg_addr)
          ADDR_CTRL:     {lol_recal, boost_en} <= reg_wdata[1:0];
          ADDR_DIV:      {div_s, div_p} <= reg_wdata[5:0];
          ADDR_BAND_OVR: {band_ovr_en, band_ovr} <= {reg_wdata[7], reg_wdata[4:0]};
          ADDR_ICP_OVR:  {icp_ovr_en, icp_ovr} <= {reg_wdata[7], reg_wdata[4:0]};
          ADDR_SETTLE:   settle_cycles <= reg_wdata;
          ADDR_TOL:      {lol_limit, search_tol} <= reg_wdata;
          ADDR_BOOST:    boost_cycles <= reg_wdata;
          ADDR_WAKE:     wake_cycles <= reg_wdata[3:0];
          ADDR_ACQUIRE:  acquire_windows <= reg_wdata;
          ADDR_GAIN:     gain_target <= reg_wdata;
          ADDR_STATUS: begin
            if (reg_wdata[1]) lol <= 1'b0;
            if (reg_wdata[4]) reg_err <= 1'b0;
          end
          default: ;
        endcase

      if (write_refuse) reg_err <= 1'b1;

      // ---- control outputs ---------------------------------------------------

      band <= state == ST_SEARCH && !band_ovr_en ? trial : band_ovr_en ? band_ovr : band_found;
      icp  <= icp_ovr_en ? icp_ovr : icp_found;

      // ---- state machine -----------------------------------------------------

      if (standby && state != ST_STANDBY) begin
        state       <= ST_STANDBY;
        en_bias     <= 1'b1;
        en_vco      <= 1'b0;
        en_cp       <= 1'b0;
        rst_div     <= 1'b1;
        preset      <= PRESET_MID;
        pfd_want    <= 1'b0;
        boost_want  <= 1'b0;
        boost_timer <= '0;
        measuring   <= 1'b0;
        lock        <= 1'b0;
        if (mode_change) cal_valid <= 1'b0;

      end else if (restart
                   || (state == ST_START && en_bias && timer == '0)
                   || (state == ST_STANDBY && !standby && !(cal_valid && !mode_change))) begin
        state       <= ST_SEARCH;
        en_bias     <= 1'b1;
        en_vco      <= 1'b1;
        en_cp       <= 1'b0;
        rst_div     <= 1'b1;
        preset      <= PRESET_MID;
        pfd_want    <= 1'b0;
        boost_want  <= 1'b0;
        boost_timer <= '0;
        lock        <= 1'b0;
        cal_valid   <= 1'b0;
        cal_fail    <= 1'b0;
        measuring   <= 1'b0;
        timer       <= 11'(settle_cycles);
        search_step <= STEP_SAR;
        trial       <= 5'd16;
        sar_bit     <= 5'd16;
        best_error  <= '1;

      end else
        case (state)

          // ---- bias settling --------------------------------------------------
          ST_START: begin
            en_bias <= 1'b1;
            if (en_bias) timer <= timer - 1'b1;
          end

          // ---- band search at mid-rail ----------------------------------------
          ST_SEARCH: begin
            rst_div <= 1'b0;
            if (band_ovr_en) begin
              state     <= ST_GAIN;
              gain_step <= 1'b0;
              preset    <= PRESET_LOW;
              measuring <= 1'b0;
              timer     <= 11'(settle_cycles);
            end else if (!measuring) begin
              if (timer != '0) timer <= timer - 1'b1;
              else begin
                measuring   <= 1'b1;
                window_base <= fdiv_count;
                timer       <= search_step == STEP_SAR ? SEARCH_WINDOW - 1'b1 : FINE_WINDOW - 1'b1;
              end
            end else if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              measuring <= 1'b0;
              timer     <= 11'(settle_cycles);
              case (search_step)

                // one bit a window, 128 cycles
                STEP_SAR:
                  if (sar_bit[0]) begin
                    search_step <= STEP_CENTRE;
                    trial       <= result_next;
                  end else begin
                    sar_bit <= sar_bit >> 1;
                    trial   <= result_next | (sar_bit >> 1);
                  end

                // result on 512 cycles, sets the walk direction
                STEP_CENTRE: begin
                  best_band  <= trial;
                  best_error <= error_size;
                  walk_down  <= fast;
                  if (window_error == 0 || (fast ? trial == 5'd0 : trial == 5'd31)) begin
                    band_found <= trial;
                    cal_fail   <= error_size > {6'b0, search_tol, 2'b00};
                    state      <= ST_GAIN;
                    gain_step  <= 1'b0;
                    preset     <= PRESET_LOW;
                  end else begin
                    search_step <= STEP_WALK;
                    trial       <= fast ? trial - 1'b1 : trial + 1'b1;
                  end
                end

                // on while each band is taken and on the same side
                default:
                  if (take && same_side && !walk_end) begin
                    best_band  <= trial;
                    best_error <= error_size;
                    trial      <= walk_next;
                  end else begin
                    band_found <= take ? trial : best_band;
                    cal_fail   <= (take ? error_size : best_error) > {6'b0, search_tol, 2'b00};
                    state      <= ST_GAIN;
                    gain_step  <= 1'b0;
                    preset     <= PRESET_LOW;
                  end
              endcase
            end
          end

          // ---- gain at 0.45 and 0.55 VDD ---------------------------------------
          ST_GAIN: begin
            if (icp_ovr_en) begin
              state     <= ST_PARK;
              cal_valid <= 1'b1;
              rst_div   <= 1'b1;
              preset    <= PRESET_MID;
              measuring <= 1'b0;
              timer     <= 11'(settle_cycles);
            end else if (!measuring) begin
              if (timer != '0) timer <= timer - 1'b1;
              else begin
                measuring   <= 1'b1;
                window_base <= fdiv_count;
                timer       <= GAIN_WINDOW - 1'b1;
              end
            end else if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              measuring <= 1'b0;
              timer     <= 11'(settle_cycles);
              if (!gain_step) begin
                gain_step <= 1'b1;
                count_low <= window_count;
                preset    <= PRESET_HIGH;
              end else begin
                state           <= ST_SOLVE;
                preset          <= PRESET_MID;
                gain_delta      <= gain_measured;
                gain_report     <= gain_measured < 0 ? 8'd0
                                 : gain_measured > 13'sd255 ? 8'd255 : 8'(gain_measured);
                product         <= 20'(gain_measured) * 20'sd11;
                multiplier      <= MULTIPLIER_FIRST;
                best_multiplier <= MULTIPLIER_FIRST;
                solve_best      <= '1;
              end
            end
          end

          // ---- pump code, nearest to the gain target ---------------------------
          ST_SOLVE: begin
            solve_best      <= solve_size < solve_best ? solve_size : solve_best;
            best_multiplier <= multiplier_next;
            product         <= product + 20'(gain_delta);
            multiplier      <= multiplier + 1'b1;
            if (multiplier == MULTIPLIER_LAST) begin
              icp_found <= multiplier_next == MULTIPLIER_FIRST ? 5'd0
                         : multiplier_next == MULTIPLIER_LAST  ? 5'd31
                         : 5'(multiplier_next - 6'd12);
              if (multiplier_next == MULTIPLIER_FIRST || multiplier_next == MULTIPLIER_LAST)
                cal_fail <= 1'b1;
              cal_valid <= 1'b1;
              state     <= ST_PARK;
              rst_div   <= 1'b1;
              timer     <= 11'(settle_cycles);
            end
          end

          // ---- vctl back to mid-rail, divider held ------------------------------
          ST_PARK: begin
            if (timer != '0) timer <= timer - 1'b1;
            else begin
              state      <= ST_CLOSE;
              wake_count <= '0;
            end
          end

          // ---- release at k = W --------------------------------------------------
          ST_CLOSE: begin
            if (wake_count == wake_cycles - 1'b1) begin
              state       <= ST_TRACK;
              rst_div     <= 1'b0;
              preset      <= PRESET_OFF;
              en_cp       <= 1'b1;
              pfd_want    <= 1'b1;
              boost_want  <= boost_en && boost_cycles != '0;
              boost_timer <= boost_cycles;
              measuring   <= 1'b1;
              window_base <= fdiv_count;
              timer       <= LOCK_WINDOW - 1'b1;
              exact_run   <= '0;
              carry       <= '0;
              lock        <= 1'b0;
              first_window     <= 1'b1;
              unlocked_windows <= '0;
            end else begin
              wake_count <= wake_count + 1'b1;
            end
          end

          // ---- closed loop and lock detection ----------------------------------
          ST_TRACK: begin
            if (boost_timer != '0) begin
              boost_timer <= boost_timer - 1'b1;
              if (boost_timer == 8'd1) boost_want <= 1'b0;
            end

            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              window_base  <= fdiv_count;
              timer        <= LOCK_WINDOW - 1'b1;
              first_window <= 1'b0;
              if (lol_fire) begin
                lock             <= 1'b0;
                carry            <= '0;
                exact_run        <= '0;
                unlocked_windows <= '0;
              end else if (lock_next) begin
                lock             <= 1'b1;
                carry            <= '0;
                exact_run        <= '0;
                unlocked_windows <= '0;
              end else begin
                carry <= 5'(carry_next);
                if (!lock) begin
                  unlocked_windows <= unlocked_windows + 1'b1;
                  exact_run        <= window_error == 0 ? exact_run + 1'b1 : 2'd0;
                end
              end
            end
          end

          // ---- wake with a valid calibration, k = 0 -----------------------------
          ST_STANDBY: begin
            if (mode_change) cal_valid <= 1'b0;
            if (!standby) begin
              state      <= ST_CLOSE;
              en_vco     <= 1'b1;
              wake_count <= '0;
            end
          end

          default: state <= ST_START;
        endcase

      if (lol_fire) lol <= 1'b1;
    end

  // ==========================================================================
  // Falling-edge outputs
  // ==========================================================================

  // en_pfd rises, and boost falls, half a period after the rising edge that
  // asks for it, while the pump is idle between pulses. en_pfd falls on the
  // rising edge itself, together with en_cp, so the detector is never left
  // running into a stopped pump or divider.
  logic pfd_hold;

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      pfd_hold   <= 1'b0;
      boost_hold <= 1'b0;
    end else begin
      pfd_hold   <= pfd_want;
      boost_hold <= boost_want;
    end

  assign en_pfd = pfd_want & pfd_hold;
  assign boost  = boost_want | boost_hold;

endmodule
