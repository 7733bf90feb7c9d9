// ---------------------------------------------------------------------------
// model_tb.sv: wake and phase-step testbench of pll_model
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb;

  localparam real REF_PERIOD  = 20000.0;    // ps, 50 MHz
  localparam real SETTLED_PS  = 100.0;
  localparam real NEVER_NS    = 1e9;

  reg        ref_clk = 1'b0;
  reg  [4:0] band, icp;
  reg        boost   = 1'b0;
  reg  [1:0] preset  = 2'b10;
  reg  [3:0] p;
  reg  [1:0] s;
  reg        en_bias = 1'b1;
  reg        en_vco  = 1'b0;
  reg        en_pfd  = 1'b0;
  reg        en_cp   = 1'b0;
  reg        rst_div = 1'b1;
  wire       fdiv;

  pll_model dut (
    .ref_clk (ref_clk), .fdiv (fdiv),
    .band    (band),    .icp  (icp),    .boost (boost), .preset (preset),
    .p       (p),       .s    (s),
    .en_bias (en_bias), .en_vco (en_vco), .en_pfd (en_pfd), .en_cp (en_cp),
    .rst_div (rst_div)
  );

  // ---- settings ------------------------------------------------------------

  integer hold_cycles, step_edge;
  real    ref_step;
  real    t_en_vco, t_release, t_en_cp, t_en_pfd, t_boost_on, t_boost_off;
  real    t_ref0, t_stop, t_wake, t_stby, t_lock_seen;
  real    value;                            // last plusarg read

  // Plusargs are read as text and checked, because %d and %f read a garbled
  // value as zero.
  function automatic bit given(input string name);
    string text;
    begin
      if (!$value$plusargs({name, "=%s"}, text)) return 0;
      if (!dut.is_number(text)) $fatal(1, "model_tb: +%s=%s is not a number", name, text);
      value = text.atoreal();
      return 1;
    end
  endfunction

  function automatic real need(input string name);
    begin
      if (!given(name)) $fatal(1, "model_tb: +%s= is required", name);
      return value;
    end
  endfunction

  function automatic integer code(input string name, input integer largest);
    begin
      if (need(name) != $floor(value) || value < 0 || value > largest)
        $fatal(1, "model_tb: +%s=%0g is not an integer from 0 to %0d", name, value, largest);
      return $rtoi(value);
    end
  endfunction

  initial begin
    band = code("band", 31);
    icp  = code("icp", 31);
    p    = code("p", 15);
    s    = code("s", 3);
    preset = given("preset0") ? code("preset0", 3) : 2'b10;

    // times in ns
    t_en_vco  = need("t_en_vco");
    t_release = need("t_release");
    t_en_cp   = need("t_en_cp");
    t_en_pfd  = need("t_en_pfd");
    t_ref0    = need("t_ref0");
    t_stop    = need("t_stop");
    t_wake      = given("t_wake") ? value : t_en_vco;
    t_stby      = given("t_stby") ? value : t_wake;
    t_lock_seen = given("t_lock_seen") ? value : -1.0;
    hold_cycles = given("hold_cycles") ? code("hold_cycles", 100000) : 10;

    // boost takes both times or neither
    if (given("t_boost_on")) begin
      t_boost_on = value;
      if (!given("t_boost_off") || value < t_boost_on)
        $fatal(1, "model_tb: +t_boost_on= needs a later +t_boost_off=");
      t_boost_off = value;
    end else if (given("t_boost_off")) begin
      $fatal(1, "model_tb: +t_boost_off= needs +t_boost_on=");
    end else begin
      t_boost_on  = -1.0;
      t_boost_off = -1.0;
    end
    if (t_en_vco < 0.0 || t_release < 0.0 || t_en_cp < 0.0 || t_en_pfd < 0.0 || t_ref0 < 0.0)
      $fatal(1, "model_tb: wake times must not be negative");
    if (t_stop <= 0.0) $fatal(1, "model_tb: +t_stop= must be positive");

    if (t_stby < 0.0) $fatal(1, "model_tb: +t_stby= must not be negative");

    // a ref step takes its size and its first edge, or neither
    if (given("ref_step_edge")) begin
      step_edge = code("ref_step_edge", 100000);
      ref_step  = need("ref_step");
      if (step_edge < 1 || ref_step * 1000.0 <= -REF_PERIOD / 2.0 || ref_step * 1000.0 >= REF_PERIOD / 2.0)
        $fatal(1, "model_tb: +ref_step=%0g ns from edge %0d moves an edge past its neighbour", ref_step, step_edge);
    end else if (given("ref_step")) begin
      $fatal(1, "model_tb: +ref_step= needs +ref_step_edge=");
    end else begin
      step_edge = 0;
      ref_step  = 0.0;
    end

    // ---- wake sequence, reference and end of run ---------------------------

    fork
      begin #(t_en_vco  * 1000.0); en_vco  = 1'b1; end
      begin #(t_release * 1000.0); rst_div = 1'b0; preset = 2'b00; end
      begin #(t_en_cp   * 1000.0); en_cp   = 1'b1; end
      begin #(t_en_pfd  * 1000.0); en_pfd  = 1'b1; end
      begin
        if (t_boost_on >= 0.0) begin
          #(t_boost_on * 1000.0);  boost = 1'b1;
          #((t_boost_off - t_boost_on) * 1000.0); boost = 1'b0;
        end
      end
      begin
        if (t_lock_seen >= 0.0) begin
          #(t_lock_seen * 1000.0); dut.lock_seen = 1'b1;
        end
      end
      begin : reference
        integer cycle;
        real    rise;
        cycle = 0;
        forever begin
          rise = t_ref0 * 1000.0 + cycle * REF_PERIOD;
          if (step_edge > 0 && cycle >= step_edge) rise = rise + ref_step * 1000.0;
          #(rise - $realtime);
          ref_clk = 1'b1;
          #(REF_PERIOD / 2.0);
          ref_clk = 1'b0;
          cycle = cycle + 1;
        end
      end
      begin
        #(t_stop * 1000.0);
        finish_run;
      end
    join
  end

  // ---- detector cycles and relock ------------------------------------------

  real    first_fdiv  = -1.0;
  real    settle_time = -1.0;
  integer good_run = 0;
  reg     pending = 1'b1;

  always @(posedge fdiv)
    if (first_fdiv < 0.0) first_fdiv = $realtime / 1000.0;

  always @(dut.cycles) begin
    $display("error %0d %0.4f %0.3f %0.5f", dut.cycles, dut.last_ref_time * 1e9,
             dut.last_error * 1e12, dut.vctl);
    if (dut.last_error * 1e12 > SETTLED_PS || dut.last_error * 1e12 < -SETTLED_PS) begin
      pending  = 1'b1;
      good_run = 0;
    end else begin
      if (pending) settle_time = dut.last_ref_time * 1e9;
      pending = 1'b0;
      good_run++;
    end
  end

  task automatic finish_run;
    begin
      if (dut.cycles == 0) begin
        $display("relock: no detector cycle in the run");
        $display("relock_ns = %0g", NEVER_NS);
      end else if (pending || good_run < hold_cycles) begin
        $display("relock: not settled within %0.0f ps for %0d cycles by the end of the run",
                 SETTLED_PS, hold_cycles);
        $display("relock_ns = %0g", NEVER_NS);
      end else begin
        $display("relock_ns = %0.3f", settle_time - t_stby);
      end
      $display("cycles = %0d", dut.cycles);
      $display("stby_ns = %0.4f", t_stby);
      $display("first_fdiv_ns = %0.4f", first_fdiv);
      $display("vctl_v = %0.5f", dut.vctl);
      $display("f_vco_hz = %0.6e", dut.f_vco);
      $display("assert_failures = %0d", dut.assert_failures);
      $display("slips = %0d", dut.slips);
      $display("param_defaults = %0d", dut.param_defaults);
      $finish;
    end
  endtask

endmodule
