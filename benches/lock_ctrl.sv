// ---------------------------------------------------------------------------
// lock_ctrl.sv: pll_ctrl as the wake run's sequencer, in d_cosim
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_ctrl (
  input  logic       ref_clk,
  input  logic       fdiv,
  output logic       en_bias_n,
  output logic       en_vco,
  output logic       rst_div_n,
  output logic       preset1_n,
  output logic       preset0,
  output logic       en_cp,
  output logic       en_pfd,
  output logic       boost,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic [3:0] p,
  output logic [1:0] s,
  output logic       lock
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int BENCH_PERIOD = 100;        // ps, pre-roll clock
  localparam int PREROLL_END  = 8000;       // ps, latest end of the pre-roll
  localparam int WAIT_CYCLES  = 64;         // bench cycles allowed for a state

  localparam logic [3:0] ADDR_DIV      = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR = 4'h3;
  localparam logic [3:0] ADDR_ICP_OVR  = 4'h5;
  localparam logic [3:0] ADDR_STATUS   = 4'hC;
  localparam logic [3:0] ADDR_STATE    = 4'hD;

  localparam logic [2:0] ST_PARK       = 3'd4;
  localparam logic [2:0] ST_STANDBY    = 3'd7;

  // ==========================================================================
  // Controller
  // ==========================================================================

  logic       bench_clk = 1'b0;
  logic       preroll   = 1'b1;
  logic       rst_n     = 1'b0;
  logic       stby      = 1'b0;
  logic       reg_we    = 1'b0;
  logic [3:0] reg_addr  = 4'h0;
  logic [7:0] reg_wdata = 8'h00;

  wire        clock;
  wire  [7:0] reg_rdata;
  wire  [1:0] ctrl_preset;
  wire        ctrl_en_bias, ctrl_en_vco, ctrl_en_pfd, ctrl_en_cp, ctrl_rst_div, ctrl_boost;
  wire        lol, cal_fail;

  // Both clocks are low when the pre-roll hands over, so the mux makes no edge.
  assign clock = preroll ? bench_clk : ref_clk;

  pll_ctrl ctrl (
    .ref_clk (clock),        .rst_n (rst_n),       .stby (stby),  .fdiv (fdiv),
    .reg_we (reg_we),        .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
    .band (band),            .icp (icp),           .boost (ctrl_boost), .preset (ctrl_preset),
    .p (p),                  .s (s),
    .en_bias (ctrl_en_bias), .en_vco (ctrl_en_vco), .en_pfd (ctrl_en_pfd), .en_cp (ctrl_en_cp),
    .rst_div (ctrl_rst_div), .lock (lock),         .lol (lol),    .cal_fail (cal_fail)
  );

  // ---- outputs to the bridges ------------------------------------------------

  // d_cosim holds every output low through the operating point, so the
  // controls that are high in standby leave as active-low outputs and the deck
  // inverts them in the bridge. During the pre-roll the controls are held at
  // their standby values while the controller passes through its calibration
  // states, which would otherwise start the ring and release the divider.
  assign en_bias_n = preroll ? 1'b0 : !ctrl_en_bias;
  assign en_vco    = preroll ? 1'b0 : ctrl_en_vco;
  assign rst_div_n = preroll ? 1'b0 : !ctrl_rst_div;
  assign preset1_n = preroll ? 1'b0 : !ctrl_preset[1];
  assign preset0   = preroll ? 1'b0 : ctrl_preset[0];
  assign en_cp     = preroll ? 1'b0 : ctrl_en_cp;
  assign en_pfd    = preroll ? 1'b0 : ctrl_en_pfd;
  assign boost     = preroll ? 1'b0 : ctrl_boost;

  // ==========================================================================
  // Plusargs
  // ==========================================================================

  int want_band, want_icp, want_p, want_s;

  // Read as text and checked, because %d reads a garbled value as zero.
  function automatic int setting(input string name, input int largest);
    string text;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: lock_ctrl: +%s= is required", name);
      $finish;
    end
    if (text.len() == 0 || text.len() > 2) begin
      $display("error: lock_ctrl: +%s=%s is not an integer from 0 to %0d", name, text, largest);
      $finish;
    end
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9") begin
        $display("error: lock_ctrl: +%s=%s is not an integer from 0 to %0d", name, text, largest);
        $finish;
      end
    value = text.atoi();
    if (value > largest) begin
      $display("error: lock_ctrl: +%s=%s is not an integer from 0 to %0d", name, text, largest);
      $finish;
    end
    return value;
  endfunction

  // ==========================================================================
  // Pre-roll
  // ==========================================================================

  // The transistor run has no reference edge before k = 0 at 10 ns. The
  // controller is therefore reset, written and calibrated by override on a
  // fast bench clock, put in standby, and let out of standby two bench edges
  // before the hand-over, so that its synchroniser has passed the release and
  // en_vco rises on the first reference edge, as after a stby release at k = -3.

  always #(BENCH_PERIOD / 2) if (preroll) bench_clk = ~bench_clk;

  task automatic bench_cycles(input int count);
    repeat (count) @(negedge bench_clk);
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    bench_cycles(1);
    reg_we    = 1'b0;
  endtask

  task automatic await(input logic [3:0] address, input logic [7:0] mask,
                       input logic [7:0] value, input string what);
    reg_addr = address;
    for (int cycle = 0; (reg_rdata & mask) != value; cycle++) begin
      if (cycle == WAIT_CYCLES) begin
        $display("error: lock_ctrl: no %s within %0d bench cycles", what, WAIT_CYCLES);
        $finish;
      end
      bench_cycles(1);
    end
  endtask

  task automatic expect_standby;
    if (band != want_band || icp != want_icp || p != want_p || s != want_s
        || !ctrl_en_bias || ctrl_en_vco || !ctrl_rst_div || ctrl_preset != 2'b10
        || ctrl_en_cp || ctrl_en_pfd || ctrl_boost || lock || lol || cal_fail) begin
      $display("error: lock_ctrl: standby controls wrong: band %0d icp %0d p %0d s %0d en_bias %b en_vco %b rst_div %b preset %b en_cp %b en_pfd %b boost %b lock %b lol %b cal_fail %b",
               band, icp, p, s, ctrl_en_bias, ctrl_en_vco, ctrl_rst_div, ctrl_preset,
               ctrl_en_cp, ctrl_en_pfd, ctrl_boost, lock, lol, cal_fail);
      $finish;
    end
  endtask

  initial begin
    want_band = setting("band", 31);
    want_icp  = setting("icp", 31);
    want_p    = setting("p", 15);
    want_s    = setting("s", 3);

    // ---- reset and registers -------------------------------------------------
    bench_cycles(2);
    rst_n = 1'b1;
    bench_cycles(2);
    write(ADDR_DIV, {2'b00, 2'(want_s), 4'(want_p)});
    write(ADDR_BAND_OVR, {3'b100, 5'(want_band)});
    write(ADDR_ICP_OVR, {3'b100, 5'(want_icp)});
    reg_addr = ADDR_STATUS;
    bench_cycles(1);
    if (reg_rdata[4]) begin
      $display("error: lock_ctrl: a register write was refused");
      $finish;
    end

    // ---- calibration by override, then standby ---------------------------------
    await(ADDR_STATUS, 8'h08, 8'h08, "cal_valid");
    await(ADDR_STATE, 8'h07, {5'b0, ST_PARK}, "park");
    stby = 1'b1;
    await(ADDR_STATE, 8'h07, {5'b0, ST_STANDBY}, "standby");
    bench_cycles(2);
    expect_standby;

    // ---- release two edges before the hand-over --------------------------------
    stby = 1'b0;
    bench_cycles(2);
    if ($time > PREROLL_END || ref_clk) begin
      $display("error: lock_ctrl: pre-roll ends at %0d ps, ref_clk %b", $time, ref_clk);
      $finish;
    end
    preroll = 1'b0;
    $display("lock_ctrl: standby with band %0d icp %0d p %0d s %0d, pre-roll ends at %0.3f ns",
             band, icp, p, s, $time / 1000.0);
  end

  // ==========================================================================
  // Controls as the controller sets them
  // ==========================================================================

  wire [8:0] controls = {en_vco, !rst_div_n, !preset1_n, preset0, en_cp, en_pfd, boost, lock, lol};
  time       shown    = -1;

  always @(controls)
    if (!preroll && $time != shown) begin
      shown = $time;
      $strobe("lock_ctrl: at %0t ps en_vco rst_div preset1 preset0 en_cp en_pfd boost lock lol %b",
              $time, controls);
    end

  // ---- progress, every ten reference cycles ----------------------------------
  // The line is flushed at once because ngspice's output goes to a file,
  // which make lock reads while the wake runs.

  int ref_cycles = 0;

  always @(posedge ref_clk)
    if (!preroll) begin
      ref_cycles++;
      if (ref_cycles % 10 == 0) begin
        $display("lock_ctrl: reference cycle %0d at %0.1f ns", ref_cycles, $time / 1000.0);
        $fflush;
      end
    end

endmodule
