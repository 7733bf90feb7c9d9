// ---------------------------------------------------------------------------
// calibrate_tb.sv: cold start of pll_ctrl on the loop model
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module calibrate_tb;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int PERIOD       = 20000;      // ps, 50 MHz
  localparam int RESET_CYCLES = 3;
  localparam int LIMIT_CYCLES = 6000;       // reset release to lock
  localparam int WINDOW       = 128;        // vctl average after lock

  localparam logic [3:0] ADDR_DIV    = 4'h1;
  localparam logic [3:0] ADDR_DELTA  = 4'hB;
  localparam logic [3:0] ADDR_STATUS = 4'hC;

  // ==========================================================================
  // Loop
  // ==========================================================================

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b0;
  logic       stby      = 1'b0;
  logic       reg_we    = 1'b0;
  logic [3:0] reg_addr  = 4'h0;
  logic [7:0] reg_wdata = 8'h00;

  wire        fdiv;
  wire  [7:0] reg_rdata;
  wire  [4:0] band, icp;
  wire        boost;
  wire  [1:0] preset;
  wire  [3:0] p;
  wire  [1:0] s;
  wire        en_bias, en_vco, en_pfd, en_cp, rst_div, lock, lol, cal_fail;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  pll_ctrl ctrl (
    .ref_clk, .rst_n, .stby, .fdiv,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .icp, .boost, .preset, .p, .s,
    .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div,
    .lock, .lol, .cal_fail
  );

  // the model takes its parameter file from +params=FILE
  pll_model model (
    .ref_clk, .fdiv, .band, .icp, .boost, .preset, .p, .s,
    .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
  );

  // ==========================================================================
  // Plusargs
  // ==========================================================================

  // Plusargs are read as text and checked here, because %d reads a garbled
  // value as zero or as its leading digits.
  function automatic int setting(input string name, input int largest);
    string text;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "calibrate_tb: +%s= is required", name);
    if (text.len() == 0 || text.len() > 2)
      $fatal(1, "calibrate_tb: +%s=%s is not an integer from 0 to %0d", name, text, largest);
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9")
        $fatal(1, "calibrate_tb: +%s=%s is not an integer from 0 to %0d", name, text, largest);
    value = text.atoi();
    if (value > largest)
      $fatal(1, "calibrate_tb: +%s=%s is not an integer from 0 to %0d", name, text, largest);
    return value;
  endfunction

  // ==========================================================================
  // Register port
  // ==========================================================================

  // driven on the falling edge, away from the sampling edge
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_addr  = 4'h0;
    reg_wdata = 8'h00;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data     = reg_rdata;
    reg_addr = 4'h0;
  endtask

  // ==========================================================================
  // Time since reset release
  // ==========================================================================

  int      elapsed   = 0;
  realtime lock_rise = 0;

  always @(posedge ref_clk) if (rst_n) elapsed++;

  always @(posedge lock) lock_rise = $realtime;

  // ==========================================================================
  // vctl average
  // ==========================================================================

  // Sampled just after each ref rising edge, where the model brings its
  // state up to date.
  bit  averaging = 1'b0;
  real vctl_sum  = 0.0;
  int  samples   = 0;

  always @(posedge ref_clk) begin
    #1;
    if (averaging) begin
      vctl_sum += model.vctl;
      samples++;
    end
  end

  // ==========================================================================
  // Cold start
  // ==========================================================================

  int         div_p, div_s;
  logic [7:0] word, value, delta;
  realtime    release_time;
  bit         locked;

  initial begin
    div_p = setting("p", 15);
    div_s = setting("s", 3);
    word  = {2'b00, 2'(div_s), 4'(div_p)};

    // ---- reset -------------------------------------------------------------
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_time = $realtime;

    // ---- divide word -------------------------------------------------------
    // Written while the bias settles, before the band search starts. The
    // port is held until the reset synchroniser has released.
    repeat (3) @(posedge ref_clk);
    write(ADDR_DIV, word);
    read(ADDR_DIV, value);
    if (value !== word)
      $fatal(1, "calibrate_tb: divide word P = %0d, S = %0d refused (register reads %h)",
             div_p, div_s, value);
    read(ADDR_STATUS, value);
    if (value[4] !== 1'b0)
      $fatal(1, "calibrate_tb: register error flagged after the divide write");

    // ---- calibration and lock ----------------------------------------------
    // A failed calibration ends the run when the logic parks, because a loop
    // closed on a band out of reach slips on every cycle and the model then
    // integrates every pump pulse in short steps.
    while (lock !== 1'b1 && elapsed < LIMIT_CYCLES && !(cal_fail === 1'b1 && ctrl.cal_valid))
      @(posedge ref_clk);
    #2;
    locked = lock === 1'b1;

    // ---- vctl over one window in lock --------------------------------------
    if (locked) begin
      model.lock_seen = 1'b1;
      @(posedge ref_clk);
      averaging = 1'b1;
      repeat (WINDOW) @(posedge ref_clk);
      #2;
      averaging = 1'b0;
      if (lock !== 1'b1 || lol !== 1'b0) locked = 1'b0;
    end

    // ---- figures -----------------------------------------------------------
    read(ADDR_DELTA, delta);
    if ($isunknown({band, icp, delta, cal_fail, lock}))
      $fatal(1, "calibrate_tb: unknown value on band %b, icp %b, delta %b or cal_fail %b",
             band, icp, delta, cal_fail);

    $display("band = %0d", band);
    $display("icp = %0d", icp);
    $display("delta = %0d", delta);
    $display("cal_fail = %0d", cal_fail);
    $display("lock = %0d", locked);
    if (locked) begin
      $display("lock_us = %0.3f", (lock_rise - release_time) * 1e-6);
      $display("vctl_lock = %0.4f", vctl_sum / samples);
    end else begin
      $display("lock_us = none");
      $display("vctl_lock = none");
    end
    $display("assert_failures = %0d", model.assert_failures);

    if (cal_fail === 1'b1 && !locked)
      $fatal(1, "calibrate_tb: calibration failed, run stopped %0d ref cycles after reset release",
             elapsed);
    if (!locked)
      $fatal(1, "calibrate_tb: no lock held within %0d ref cycles of reset release (state %0d)",
             LIMIT_CYCLES, ctrl.state);
    $finish;
  end

endmodule
