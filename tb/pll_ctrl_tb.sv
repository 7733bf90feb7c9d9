// ---------------------------------------------------------------------------
// pll_ctrl_tb.sv: pll_ctrl closed around the loop model
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

// ===========================================================================
// One controller and one model on one parameter file
// ===========================================================================

module ctrl_harness #(
  parameter int SET = 0
);

  // Icarus passes a string parameter on only as a literal, so each set names
  // its file here and the model is chosen by a generate branch.
  function automatic string set_name(input int set);
    case (set)
      0:       return "tt";
      1:       return "ss_hot";
      2:       return "ff_cold";
      3:       return "no_band";
      default: return "band_tie";
    endcase
  endfunction

  string label       = set_name(SET);
  string params_path = {"tests/cases/params_", set_name(SET), ".txt"};

  localparam int  PERIOD      = 20000;  // ps
  localparam real FC_TARGET   = 2.5e6;
  localparam int  LOCK_CYCLES = 8000;
  localparam real SEARCH_TOL  = 3.0;   // counts of 128, TOL reset value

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

  localparam logic [2:0] ST_START   = 3'd0;
  localparam logic [2:0] ST_SEARCH  = 3'd1;
  localparam logic [2:0] ST_GAIN    = 3'd2;
  localparam logic [2:0] ST_SOLVE   = 3'd3;
  localparam logic [2:0] ST_PARK    = 3'd4;
  localparam logic [2:0] ST_CLOSE   = 3'd5;
  localparam logic [2:0] ST_TRACK   = 3'd6;
  localparam logic [2:0] ST_STANDBY = 3'd7;

  // ==========================================================================
  // Loop
  // ==========================================================================

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       stby = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       fdiv_forced = 1'b0;
  logic       force_on = 1'b0;

  wire        fdiv_model;
  wire        fdiv_ctrl = force_on ? fdiv_forced : fdiv_model;
  wire  [7:0] reg_rdata;
  wire  [4:0] band, icp;
  wire        boost;
  wire  [1:0] preset;
  wire  [3:0] p;
  wire  [1:0] s;
  wire        en_bias, en_vco, en_pfd, en_cp, rst_div, lock, lol, cal_fail;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  pll_ctrl ctrl (
    .ref_clk, .rst_n, .stby, .fdiv(fdiv_ctrl),
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .icp, .boost, .preset, .p, .s,
    .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div,
    .lock, .lol, .cal_fail
  );

  if (SET == 0) begin : loop
    pll_model #(.PARAMS("tests/cases/params_tt.txt")) model (
      .ref_clk, .fdiv(fdiv_model), .band, .icp, .boost, .preset, .p, .s,
      .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
    );
  end else if (SET == 1) begin : loop
    pll_model #(.PARAMS("tests/cases/params_ss_hot.txt")) model (
      .ref_clk, .fdiv(fdiv_model), .band, .icp, .boost, .preset, .p, .s,
      .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
    );
  end else if (SET == 2) begin : loop
    pll_model #(.PARAMS("tests/cases/params_ff_cold.txt")) model (
      .ref_clk, .fdiv(fdiv_model), .band, .icp, .boost, .preset, .p, .s,
      .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
    );
  end else if (SET == 3) begin : loop
    pll_model #(.PARAMS("tests/cases/params_no_band.txt")) model (
      .ref_clk, .fdiv(fdiv_model), .band, .icp, .boost, .preset, .p, .s,
      .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
    );
  end else begin : loop
    pll_model #(.PARAMS("tests/cases/params_band_tie.txt")) model (
      .ref_clk, .fdiv(fdiv_model), .band, .icp, .boost, .preset, .p, .s,
      .en_bias, .en_vco, .en_pfd, .en_cp, .rst_div
    );
  end

  // ==========================================================================
  // Bookkeeping
  // ==========================================================================

  int failures = 0;
  int misses   = 0;
  int cases    = 0;
  bit done     = 1'b0;
  int printed  = 0;

  // A case whose miss is a row of signoff/pending counts its failed checks as
  // misses of that row. Once the row is removed they count as failures again,
  // and a listed case that passes is a failure until its row is removed.
  string listed_row = "";
  int    misses_before = 0;

  task automatic fail(input string what);
    if (listed_row != "") begin
      misses++;
      $display("MISS %s %0.1f ns: %s (listed as %s)", label, $realtime / 1000.0, what, listed_row);
      return;
    end
    failures++;
    if (printed < 60) $display("FAIL %s %0.1f ns: %s", label, $realtime / 1000.0, what);
    else if (printed == 60) $display("FAIL %s: further failures not printed", label);
    printed++;
  endtask

  task automatic begin_case(input string what);
    cases++;
    $display("case %s %0d: %s", label, cases, what);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic delay_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // ---- register port, driven away from the sampling edge ---------------------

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
    data = reg_rdata;
    reg_addr = 4'h0;
  endtask

  function automatic logic [7:0] div_word(input int n);
    case (n)
      18:      return {2'b00, 2'd2, 4'd4};
      22:      return {2'b00, 2'd2, 4'd5};
      default: return {2'b00, 2'd0, 4'd5};
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ==========================================================================
  // Parameter file, read apart from the model
  // ==========================================================================

  localparam int GRID = 64;

  real file_vdd, file_f_ref, file_r, file_c1, file_c2;
  real file_ring_settled;
  real file_preset [1:3];
  real ring_v [0:GRID-1];
  real ring_f [0:32*GRID-1];
  real pump_v [0:GRID-1];
  real up_i   [0:32*GRID-1];
  real dn_i   [0:32*GRID-1];
  int  ring_n = 0, pump_n = 0;
  bit  file_ok = 1'b0;

  string tokens [0:GRID+2];
  int    token_count;

  function automatic bit blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic split(input string line);
    int index, start;
    token_count = 0;
    index = 0;
    while (index < line.len()) begin
      while (index < line.len() && blank(line[index])) index++;
      if (index >= line.len()) break;
      start = index;
      while (index < line.len() && !blank(line[index])) index++;
      if (token_count <= GRID + 2) tokens[token_count] = line.substr(start, index - 1);
      token_count++;
    end
  endtask

  // Icarus calls string methods on an array element wrongly, so the token is
  // copied out first.
  function automatic real token_real(input int index);
    string word;
    word = tokens[index];
    return word.atoreal();
  endfunction

  task automatic read_params(input string path, output bit ok, output string problem);
    int  handle, code, found, rows;
    string line, key, word;
    ok = 1'b0;
    problem = "";
    handle = $fopen(path, "r");
    if (handle == 0) begin
      problem = $sformatf("cannot open parameter file %s", path);
      return;
    end
    found = 0;
    file_ring_settled = 1.0;
    rows  = 0;
    ring_n = 0;
    pump_n = 0;
    while ($fgets(line, handle)) begin
      split(line);
      if (token_count == 0 || tokens[0][0] == "#") continue;
      if (token_count > GRID + 2) begin
        problem = $sformatf("%s: a line holds more than %0d fields", path, GRID + 2);
        continue;
      end
      key = tokens[0];
      if (key == "vdd") begin
        file_vdd = token_real(1);
        found |= 1;
      end else if (key == "f_ref") begin
        file_f_ref = token_real(1);
        found |= 2;
      end else if (key == "r") begin
        file_r = token_real(1);
        found |= 4;
      end else if (key == "c1") begin
        file_c1 = token_real(1);
        found |= 8;
      end else if (key == "c2") begin
        file_c2 = token_real(1);
        found |= 16;
      end else if (key == "preset_v") begin
        for (int tap = 1; tap <= 3; tap++) file_preset[tap] = token_real(tap);
        found |= 32;
      end else if (key == "ring_settled") begin
        file_ring_settled = token_real(1);
      end else if (key == "ring_vctl") begin
        ring_n = token_count - 1;
        for (int k = 0; k < ring_n; k++) ring_v[k] = token_real(k+1);
        found |= 64;
      end else if (key == "pump_vctl") begin
        pump_n = token_count - 1;
        for (int k = 0; k < pump_n; k++) pump_v[k] = token_real(k+1);
        found |= 128;
      end else if (key == "f" || key == "up" || key == "dn") begin
        word = tokens[1];
        code = word.atoi();
        if (code < 0 || code > 31 || token_count - 2 != (key == "f" ? ring_n : pump_n))
          problem = $sformatf("%s: %s row %s does not match its grid", path, key, word);
        else begin
          for (int k = 0; k < token_count - 2; k++)
            if (key == "f")       ring_f[code*GRID + k] = token_real(k+2);
            else if (key == "up") up_i[code*GRID + k]   = token_real(k+2);
            else                  dn_i[code*GRID + k]   = token_real(k+2);
          rows++;
        end
      end
    end
    $fclose(handle);
    if (problem == "" && (found != 255 || rows != 96 || ring_n < 2 || pump_n < 2))
      problem = $sformatf("%s: keys found %b, table rows %0d of 96", path, found[7:0], rows);
    ok = problem == "";
  endtask

  // ---- rows of signoff/pending ---------------------------------------------------

  task automatic find_row(input string path, input string row, output bit found, output bit ok);
    int    handle;
    string line, key;
    found  = 1'b0;
    handle = $fopen(path, "r");
    ok     = handle != 0;
    if (!ok) return;
    while ($fgets(line, handle)) begin
      split(line);
      if (token_count == 0) continue;
      key = tokens[0];
      if (key == row) found = 1'b1;
    end
    $fclose(handle);
  endtask

  task automatic begin_listed_case(input string what, input string row);
    bit found, ok;
    begin_case(what);
    find_row("signoff/pending", row, found, ok);
    if (!ok) fail($sformatf("%s: cannot open signoff/pending to look up row %s", what, row));
    else if (found) begin
      listed_row    = row;
      misses_before = misses;
    end
  endtask

  task automatic end_listed_case;
    string row;
    row = listed_row;
    listed_row = "";
    if (row != "" && misses == misses_before)
      fail($sformatf("every check of a case listed as %s passed; remove its row", row));
  endtask

  // ---- tables, linear in vctl and flat past the ends ---------------------------

  function automatic real interpolate(input int table_kind, input int code, input real v);
    int  count, k;
    real low, high, v_low, v_high;
    count = table_kind == 0 ? ring_n : pump_n;
    k = 1;
    while (k < count - 1 && (table_kind == 0 ? ring_v[k] : pump_v[k]) < v) k++;
    v_low  = table_kind == 0 ? ring_v[k-1] : pump_v[k-1];
    v_high = table_kind == 0 ? ring_v[k]   : pump_v[k];
    case (table_kind)
      0:       begin low = ring_f[code*GRID + k-1]; high = ring_f[code*GRID + k]; end
      1:       begin low = up_i[code*GRID + k-1];   high = up_i[code*GRID + k];   end
      default: begin low = dn_i[code*GRID + k-1];   high = dn_i[code*GRID + k];   end
    endcase
    // the model scales its ring table by the settled wake frequency, so the
    // expected counts take the same scale
    if (table_kind == 0) begin
      low  = low * file_ring_settled;
      high = high * file_ring_settled;
    end
    if (v <= v_low)  return low;
    if (v >= v_high) return high;
    return low + (high - low) * (v - v_low) / (v_high - v_low);
  endfunction

  // ---- band the search should keep ------------------------------------------------

  // Count error of a band at the mid-rail preset, in counts of a 128-cycle window.
  function automatic real band_error(input int code, input int n);
    return magnitude(interpolate(0, code, file_preset[2]) / n / file_f_ref * 128.0 - 128.0);
  endfunction

  function automatic int nearest_band(input int n);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (band_error(code, n) < band_error(best, n)) best = code;
    return best;
  endfunction

  // ---- pump code nearest the crossover target ----------------------------------

  // Open-loop gain Icp Kvco Z / (s N) of R in series with C1, both across C2.
  function automatic real loop_gain(input real frequency, input real current, input real kvco,
                                    input int n);
    real omega, zero, pole, impedance;
    omega     = 2.0 * 3.14159265358979 * frequency;
    zero      = omega * file_r * file_c1;
    pole      = omega * file_r * file_c1 * file_c2 / (file_c1 + file_c2);
    impedance = $sqrt(1.0 + zero * zero)
              / (omega * (file_c1 + file_c2) * $sqrt(1.0 + pole * pole));
    return current * kvco * impedance / (omega * n);
  endfunction

  function automatic real crossover(input real current, input real kvco, input int n);
    real low, high, middle;
    low  = 1e4;
    high = 1e9;
    repeat (80) begin
      middle = $sqrt(low * high);
      if (loop_gain(middle, current, kvco, n) > 1.0) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // Kvco is the secant between the two gain presets, as the calibration sees it.
  task automatic ideal_icp(input int code_band, input int n, output int best, output real fc_ideal);
    real kvco, current, fc, best_distance;
    kvco = (interpolate(0, code_band, file_preset[3]) - interpolate(0, code_band, file_preset[1]))
         / (file_preset[3] - file_preset[1]);
    best = 0;
    best_distance = 1e30;
    for (int code = 0; code < 32; code++) begin
      current = (interpolate(1, code, file_preset[2]) + interpolate(2, code, file_preset[2])) / 2.0;
      fc = crossover(current, kvco, n);
      if (magnitude(fc - FC_TARGET) < best_distance) begin
        best_distance = magnitude(fc - FC_TARGET);
        best = code;
        fc_ideal = fc;
      end
    end
  endtask

  // ==========================================================================
  // Monitors
  // ==========================================================================

  function automatic bit calibrating;
    return ctrl.state == ST_SEARCH || ctrl.state == ST_GAIN || ctrl.state == ST_SOLVE
        || ctrl.state == ST_PARK;
  endfunction

  realtime bias_rise = 0, vco_rise = 0;

  // ---- windows from the loop close to lock ---------------------------------------

  realtime close_time = 0;
  int      lock_windows = 0;
  int      lock_windows_most = 0;

  always @(ctrl.state)
    if (ctrl.state == ST_TRACK) close_time = $realtime;

  always @(posedge lock)
    lock_windows = $rtoi(($realtime - close_time) / (128.0 * PERIOD) + 0.5);

  task automatic report_lock_windows(input string what);
    $display("%s, %s: lock at the end of window %0d after the close", label, what, lock_windows);
    if (lock_windows > lock_windows_most) lock_windows_most = lock_windows;
  endtask

  always @(posedge en_bias) bias_rise = $realtime;
  always @(posedge en_vco)  vco_rise  = $realtime;

  // Control rules, checked a step after every edge so registered outputs
  // have settled.
  bit watch_rules = 1'b0;

  always @(posedge ref_clk or negedge ref_clk) begin
    #2;
    if (watch_rules && rst_n) begin
      if (en_cp && preset != 2'b00)
        fail($sformatf("pump enabled with preset %b", preset));
      if (en_pfd && (!en_cp || rst_div))
        fail("detector enabled with the pump off or the divider held");
      if (!en_vco && (en_cp || en_pfd || !rst_div))
        fail("ring stopped with the pump, detector or divider running");
      if (!en_bias && en_vco)
        fail("ring enabled without bias");
      if (calibrating() && (en_cp || en_pfd))
        fail("pump or detector enabled during calibration");
      if (calibrating() && boost && !ref_clk)
        fail("boost high during calibration");
      if (ctrl.state == ST_SEARCH && preset != 2'b10)
        fail($sformatf("band search with preset %b", preset));
      if (ctrl.state == ST_GAIN && preset != 2'b01 && preset != 2'b11)
        fail($sformatf("gain calibration with preset %b", preset));
      if (ref_clk && ctrl.measuring && (ctrl.state == ST_SEARCH || ctrl.state == ST_GAIN)
          && file_ok && (loop.model.vctl < 0.35 * file_vdd || loop.model.vctl > 0.65 * file_vdd))
        fail($sformatf("vctl at %0.3f VDD in a calibration window", loop.model.vctl / file_vdd));
    end
  end

  // boost may change only on a falling ref edge or with the detector held
  always @(boost)
    if (watch_rules && rst_n && ref_clk === 1'b1 && en_pfd === 1'b1)
      fail("boost changed on a rising ref edge with the detector running");

  // ---- forced fdiv for a steady frequency error ---------------------------------

  real forced_period = 20000.0;
  bit  forced_run = 1'b0;

  always begin
    wait (forced_run);
    fdiv_forced = 1'b1;
    #(forced_period / 2.0);
    fdiv_forced = 1'b0;
    #(forced_period / 2.0);
  end

  // ---- fdiv of a loop that hunts -------------------------------------------------

  // One pulse 1 ns after every ref edge, as in lock, with a pulse dropped or an
  // extra one added on request. The falling-edge read sees every edge.
  bit hunt_run = 1'b0, hunt_add = 1'b0, hunt_drop = 1'b0;

  always @(posedge ref_clk)
    if (hunt_run) begin
      #1000;
      if (hunt_drop) hunt_drop = 1'b0;
      else begin
        fdiv_forced = 1'b1;
        #3000;
        fdiv_forced = 1'b0;
      end
      if (hunt_add) begin
        hunt_add = 1'b0;
        #1000;
        fdiv_forced = 1'b1;
        #1000;
        fdiv_forced = 1'b0;
      end
    end

  // ==========================================================================
  // Steps shared by the cases
  // ==========================================================================

  logic [7:0] value;

  task automatic wait_lock(input int limit, input string what, output bit locked);
    int count = 0;
    locked = 1'b0;
    while (count < limit && !lock) begin
      @(posedge ref_clk);
      count++;
    end
    #2;
    locked = lock;
    if (!locked) fail($sformatf("%s: no lock within %0d ref cycles (state %0d)",
                                what, limit, ctrl.state));
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit, input string what,
                            output bit reached);
    int count = 0;
    reached = 1'b0;
    while (count < limit && ctrl.state != state) begin
      @(posedge ref_clk);
      #2;
      count++;
    end
    reached = ctrl.state == state;
    if (!reached) fail($sformatf("%s: state %0d not reached within %0d cycles (state %0d)",
                                 what, state, limit, ctrl.state));
  endtask

  task automatic expect_status(input bit want_lock, input bit want_lol, input bit want_fail,
                               input bit want_valid, input string what);
    read(ADDR_STATUS, value);
    if (value[0] !== want_lock || value[1] !== want_lol || value[2] !== want_fail
        || value[3] !== want_valid)
      fail($sformatf("%s: status %b, expected lock %b lol %b cal_fail %b cal_valid %b",
                     what, value, want_lock, want_lol, want_fail, want_valid));
  endtask

  // Band nearest the target, pump code within one step of ideal, vctl inside
  // the window and the detector error small once locked.
  task automatic check_calibration(input int n, input string what);
    logic [7:0] found_band, found_icp;
    int  ideal;
    real fc_ideal, v;
    read(ADDR_BAND, found_band);
    read(ADDR_ICP, found_icp);
    if (!file_ok) begin
      fail($sformatf("%s: no parameter table to judge the calibration", what));
      return;
    end
    if (band_error(found_band, n) > band_error(nearest_band(n), n) + 1.0)
      fail($sformatf("%s: band %0d is %0.2f counts off, band %0d is %0.2f", what, found_band,
                     band_error(found_band, n), nearest_band(n), band_error(nearest_band(n), n)));
    ideal_icp(found_band, n, ideal, fc_ideal);
    $display("%s, divide by %0d: band %0d (nearest %0d), icp %0d (ideal %0d, %0.2f MHz)", label, n,
             found_band, nearest_band(n), found_icp, ideal, fc_ideal / 1e6);
    if (found_icp > ideal + 1 || found_icp + 1 < ideal)
      fail($sformatf("%s: icp %0d more than one step from ideal %0d", what, found_icp, ideal));
    v = loop.model.vctl / file_vdd;
    if (v < 0.3 || v > 0.7)
      fail($sformatf("%s: vctl at %0.3f VDD in lock", what, v));
  endtask

  task automatic check_error(input string what);
    cycles(300);
    if (magnitude(loop.model.last_error) > 100e-12)
      fail($sformatf("%s: detector error %0.1f ps in lock", what, loop.model.last_error * 1e12));
    if (magnitude(loop.model.f_vco / (4 * p + s) / file_f_ref - 1.0) > 1e-3)
      fail($sformatf("%s: fdiv at %0.5f of f_ref in lock", what,
                     loop.model.f_vco / (4 * p + s) / file_f_ref));
  endtask

  // cal_fail is due when the kept band misses by more than the 3-count
  // tolerance. Within a quarter count of it, the resolution of a 512-cycle
  // count, the flag may be read either way.
  task automatic fail_due(input int n, output bit want);
    real miss;
    read(ADDR_BAND, value);
    miss = file_ok ? band_error(value, n) : 0.0;
    if (miss > SEARCH_TOL + 0.25)      want = 1'b1;
    else if (miss < SEARCH_TOL - 0.25) want = 1'b0;
    else                               want = cal_fail;
    if (want) $display("%s, divide by %0d: band %0d is %0.2f counts off, cal_fail expected", label,
                       n, value, miss);
  endtask

  task automatic cold_start(input int n, input string what);
    bit locked, want_fail;
    begin_case($sformatf("%s, divide by %0d", what, n));
    loop.model.lock_seen = 1'b0;
    rst_n = 1'b0;
    cycles(3);
    loop.model.ring_scale = 1.0;
    @(negedge ref_clk);
    rst_n = 1'b1;

    // the register port is held until the reset synchroniser releases
    cycles(3);
    if (n != 20) write(ADDR_DIV, div_word(n));

    wait_lock(LOCK_CYCLES, what, locked);
    if (vco_rise - bias_rise != 16 * PERIOD)
      fail($sformatf("%s: ring started %0.1f cycles after bias", what,
                     (vco_rise - bias_rise) / PERIOD));
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    report_lock_windows($sformatf("%s, divide by %0d", what, n));
    fail_due(n, want_fail);
    expect_status(1'b1, 1'b0, want_fail, 1'b1, what);
    check_calibration(n, what);
    check_error(what);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  // ---- standby and wake -----------------------------------------------------------

  // stby falls 1 ps after a rising ref edge, the latest it can be seen, and
  // every wake control is timed in ref edges from that fall.
  task automatic standby_wake(input int standby_cycles);
    logic [4:0] band_held, icp_held;
    logic [7:0] boost_length, wake_length;
    realtime    exit, wake, release_time, pfd_on, boost_on, boost_off, last_bad;
    int         pairs_before, release_edge, boost_off_edge;
    bit         locked;
    string      what = "standby and wake";
    begin_case(what);
    band_held = band;
    icp_held  = icp;
    loop.model.lock_seen = 1'b0;
    read(ADDR_BOOST, boost_length);
    read(ADDR_WAKE, wake_length);

    @(negedge ref_clk);
    stby = 1'b1;
    cycles(4);
    @(negedge ref_clk);
    #2;
    if (!(en_bias && !en_vco && !en_cp && !en_pfd && rst_div && preset == 2'b10 && !boost
          && !lock && ctrl.state == ST_STANDBY))
      fail($sformatf("%s: standby outputs bias %b vco %b cp %b pfd %b rst_div %b preset %b boost %b lock %b",
                     what, en_bias, en_vco, en_cp, en_pfd, rst_div, preset, boost, lock));
    cycles(standby_cycles);
    if (band !== band_held || icp !== icp_held)
      fail($sformatf("%s: band %0d icp %0d not held through standby", what, band, icp));

    @(posedge ref_clk);
    #1;
    stby = 1'b0;
    exit = $realtime;
    boost_on  = 0;
    boost_off = 0;
    wait (en_vco === 1'b1);
    wake = $realtime;
    pairs_before = loop.model.cycles;
    fork
      begin
        wait (rst_div === 1'b0);
        release_time = $realtime;
      end
      begin
        wait (en_pfd === 1'b1);
        pfd_on = $realtime;
      end
      begin
        wait (boost === 1'b1);
        boost_on = $realtime;
        wait (boost === 1'b0);
        boost_off = $realtime;
      end
    join_none

    // detector error of every pair over three microseconds
    last_bad = exit;
    while ($realtime - exit < 3e6) begin
      @(posedge fdiv_model);
      #1;
      if (magnitude(loop.model.last_error) > 100e-12) last_bad = $realtime;
    end
    disable fork;

    // edge k after the fall is at exit - 1 ps + k periods
    release_edge   = 3 + wake_length;
    boost_off_edge = release_edge + boost_length;
    if (wake - exit + 1 != 3 * PERIOD)
      fail($sformatf("%s: en_vco %0.2f edges after stby fell", what, (wake - exit + 1) / PERIOD));
    if (release_time - exit + 1 != release_edge * PERIOD || preset !== 2'b00 || !en_cp)
      fail($sformatf("%s: release %0.2f edges after stby fell", what, (release_time - exit + 1) / PERIOD));
    if (pfd_on - exit + 1 != release_edge * PERIOD + PERIOD / 2)
      fail($sformatf("%s: detector enabled %0.2f edges after stby fell", what,
                     (pfd_on - exit + 1) / PERIOD));
    if (boost_length == 0 ? boost_on != 0
        : boost_on - exit + 1 != release_edge * PERIOD
          || boost_off - exit + 1 != boost_off_edge * PERIOD + PERIOD / 2)
      fail($sformatf("%s: boost from %0.2f to %0.2f edges after stby fell, length %0d", what,
                     (boost_on - exit + 1) / PERIOD, (boost_off - exit + 1) / PERIOD, boost_length));
    if (loop.model.cycles - pairs_before < 100)
      fail($sformatf("%s: only %0d detector pairs after wake", what, loop.model.cycles - pairs_before));
    $display("%s: relock %0.0f ns after stby fell (boost %0d cycles)", label, (last_bad - exit) / 1000.0,
             boost_length);
    if (last_bad - exit > 1e6)
      fail($sformatf("%s: detector error above 100 ps until %0.0f ns after stby fell", what,
                     (last_bad - exit) / 1000.0));

    wait_lock(1000, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    report_lock_windows(what);
  endtask

  // ---- steady frequency error ---------------------------------------------------

  // fdiv into the logic runs at (1 + offset) f_ref from one model edge on, so
  // the model loop stays locked while the detector sees the error. At 0.7% an
  // edge crosses the falling-edge sample after 71 cycles and again after 214,
  // so two counts are carried by the end of the second or third window.
  task automatic steady_error(input real offset, input bit recalibrate);
    int  windows;
    bit  locked, reached;
    string what;
    what = offset > 0.0 ? "steady +0.7% error" : "steady -0.7% error";
    if (recalibrate) what = {what, " with recalibration"};
    begin_case(what);
    if (recalibrate) loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, {6'b0, recalibrate, 1'b1});
    if (!lock) fail($sformatf("%s: not locked at the start", what));

    @(posedge fdiv_model);
    forced_period = PERIOD / (1.0 + offset);
    force_on   = 1'b1;
    forced_run = 1'b1;

    windows = 0;
    while (windows < 8 && !lol) begin
      cycles(128);
      windows++;
    end
    #2;
    if (!lol || lock)
      fail($sformatf("%s: lol %b lock %b after %0d windows", what, lol, lock, windows));
    else if (windows < 2 || windows > 3)
      fail($sformatf("%s: lol after %0d windows, expected 2 or 3", what, windows));
    else $display("%s: lol after %0d windows", label, windows);

    if (recalibrate) begin
      wait_state(ST_SEARCH, 4, what, reached);
      expect_status(1'b0, 1'b1, 1'b0, 1'b0, what);
    end else if (ctrl.state != ST_TRACK)
      fail($sformatf("%s: state %0d, the loop should stay closed", what, ctrl.state));

    @(posedge fdiv_forced);
    force_on   = 1'b0;
    forced_run = 1'b0;
    write(ADDR_STATUS, 8'h02);
    if (lol) fail($sformatf("%s: lol not cleared by its write", what));
    write(ADDR_CTRL, 8'h01);

    wait_lock(recalibrate ? LOCK_CYCLES : 1500, what, locked);
    if (lol) fail($sformatf("%s: lol set again after the error was removed", what));
    if (locked && recalibrate) check_calibration(20, what);
  endtask

  // ---- divide change while locked -------------------------------------------------

  task automatic divide_change(input int n);
    bit reached, locked;
    string what = $sformatf("divide change to %0d while locked", n);
    begin_case(what);
    loop.model.lock_seen = 1'b0;
    write(ADDR_DIV, div_word(n));
    #2;
    if (lock) fail($sformatf("%s: lock still set after the write", what));
    wait_state(ST_SEARCH, 4, what, reached);
    expect_status(1'b0, 1'b0, 1'b0, 1'b0, what);
    if (4 * p + s != n) fail($sformatf("%s: divider dividing by %0d", what, 4 * p + s));
    wait_state(ST_GAIN, LOCK_CYCLES, what, reached);
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    check_calibration(n, what);
    check_error(what);
  endtask

  // ---- calibration-valid flag -------------------------------------------------------

  task automatic valid_after_write_in_standby(input int n);
    bit reached, locked;
    string what = $sformatf("divide write of %0d in standby", n);
    begin_case(what);
    loop.model.lock_seen = 1'b0;
    expect_status(1'b1, 1'b0, 1'b0, 1'b1, what);
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
    cycles(10);
    write(ADDR_DIV, div_word(n));
    expect_status(1'b0, 1'b0, 1'b0, 1'b0, what);
    if (ctrl.state != ST_STANDBY) fail($sformatf("%s: left standby on the write", what));
    cycles(40);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_state(ST_SEARCH, 4, what, reached);
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    check_calibration(n, what);
  endtask

  task automatic valid_after_standby_in_search;
    bit reached, locked;
    string what = "standby during a band search";
    begin_case(what);
    loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, 8'h05);
    wait_state(ST_SEARCH, 4, what, reached);
    cycles(300);
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
    expect_status(1'b0, 1'b0, 1'b0, 1'b0, what);
    cycles(50);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_state(ST_SEARCH, 4, what, reached);
    wait_state(ST_GAIN, LOCK_CYCLES, what, reached);
    wait_lock(LOCK_CYCLES, what, locked);
    if (locked) loop.model.lock_seen = 1'b1;
    expect_status(1'b1, 1'b0, 1'b0, 1'b1, what);
  endtask

  // ---- reset in the middle of a calibration --------------------------------------

  task automatic reset_in_sequence;
    bit reached, locked;
    string what = "reset during gain calibration";
    begin_case(what);
    loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, 8'h05);
    wait_state(ST_GAIN, LOCK_CYCLES, what, reached);
    cycles(200);
    @(negedge ref_clk);
    rst_n = 1'b0;
    #2;
    if (en_bias || en_vco || en_cp || en_pfd || !rst_div || preset != 2'b10 || boost || lock
        || lol || cal_fail || p != 4'd5 || s != 2'd0 || ctrl.state != ST_START)
      fail($sformatf("%s: outputs not at their reset values", what));
    cycles(2);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    check_calibration(20, what);
  endtask

  // ---- overrides ---------------------------------------------------------------------

  task automatic overrides;
    logic [7:0] found_band, found_icp;
    int         code;
    bit         locked;
    string      what = "band and pump overrides";
    begin_case(what);
    read(ADDR_BAND, found_band);
    read(ADDR_ICP, found_icp);

    code = found_icp < 28 ? found_icp + 3 : found_icp - 3;
    write(ADDR_ICP_OVR, 8'h80 | 8'(code));
    cycles(2);
    if (icp != code) fail($sformatf("%s: icp %0d under override %0d", what, icp, code));
    write(ADDR_ICP_OVR, 8'(code));
    cycles(2);
    if (icp != found_icp) fail($sformatf("%s: icp %0d after override off, found %0d", what, icp, found_icp));

    // with both overrides on, recalibration skips the search and the gain
    loop.model.lock_seen = 1'b0;
    write(ADDR_BAND_OVR, 8'h80 | found_band);
    write(ADDR_ICP_OVR, 8'h80 | 8'(code));
    write(ADDR_CTRL, 8'h05);
    cycles(8);
    if (ctrl.state != ST_PARK && ctrl.state != ST_CLOSE && ctrl.state != ST_TRACK)
      fail($sformatf("%s: state %0d, search and gain should be skipped", what, ctrl.state));
    wait_lock(1000, what, locked);
    if (band != found_band || icp != code)
      fail($sformatf("%s: band %0d icp %0d under overrides %0d and %0d", what, band, icp,
                     found_band, code));
    read(ADDR_BAND, value);
    if (value != found_band) fail($sformatf("%s: found band changed to %0d", what, value));
    expect_status(1'b1, 1'b0, 1'b0, 1'b1, what);

    write(ADDR_BAND_OVR, found_band);
    write(ADDR_ICP_OVR, found_icp);
    cycles(2);
    wait_lock(1000, what, locked);
    if (icp != found_icp) fail($sformatf("%s: icp %0d after overrides off", what, icp));
    if (locked) loop.model.lock_seen = 1'b1;
  endtask

  // ---- refused writes ------------------------------------------------------------------

  task automatic refused_writes;
    logic [3:0] addresses [0:16];
    logic [7:0] words     [0:16];
    logic [7:0] old_value, new_value, status;
    string      what = "refused register writes";
    begin_case(what);
    addresses[0]  = ADDR_DIV;      words[0]  = {2'b00, 2'd0, 4'd4};   // N = 16
    addresses[1]  = ADDR_DIV;      words[1]  = {2'b00, 2'd3, 4'd5};   // N = 23
    addresses[2]  = ADDR_DIV;      words[2]  = {2'b00, 2'd3, 4'd3};   // S not below P
    addresses[3]  = ADDR_DIV;      words[3]  = {2'b00, 2'd0, 4'd6};   // N = 24
    addresses[4]  = ADDR_DIV;      words[4]  = {2'b01, 2'd0, 4'd5};
    addresses[5]  = ADDR_DIV;      words[5]  = {2'b00, 2'd1, 4'd4};   // N = 17
    addresses[6]  = ADDR_BAND_OVR; words[6]  = 8'h20;
    addresses[7]  = ADDR_SETTLE;   words[7]  = 8'h00;
    addresses[8]  = ADDR_TOL;      words[8]  = 8'h03;
    addresses[9]  = ADDR_WAKE;     words[9]  = 8'h00;
    addresses[10] = ADDR_WAKE;     words[10] = 8'h12;
    addresses[11] = ADDR_GAIN;     words[11] = 8'h00;
    addresses[12] = ADDR_CTRL;     words[12] = 8'h0D;
    addresses[13] = ADDR_BAND;     words[13] = 8'h01;
    addresses[14] = ADDR_STATE;    words[14] = 8'h00;
    addresses[15] = 4'hF;          words[15] = 8'h00;
    addresses[16] = ADDR_ACQUIRE;  words[16] = 8'h03;

    for (int index = 0; index < 17; index++) begin
      read(addresses[index], old_value);
      write(addresses[index], words[index]);
      read(addresses[index], new_value);
      read(ADDR_STATUS, status);
      if (!status[4])
        fail($sformatf("%s: write of %h to %h not flagged", what, words[index], addresses[index]));
      if (new_value != old_value && addresses[index] != ADDR_STATE)
        fail($sformatf("%s: write of %h to %h changed it from %h to %h", what, words[index],
                       addresses[index], old_value, new_value));
      if (!status[0] || ctrl.state != ST_TRACK)
        fail($sformatf("%s: write of %h to %h disturbed the locked loop", what, words[index],
                       addresses[index]));
      write(ADDR_STATUS, 8'h10);
      read(ADDR_STATUS, status);
      if (status[4]) fail($sformatf("%s: flag not cleared by its write", what));
    end

    // a legal write is not flagged
    read(ADDR_SETTLE, old_value);
    write(ADDR_SETTLE, old_value);
    read(ADDR_STATUS, status);
    if (status[4]) fail($sformatf("%s: legal write flagged", what));
    if (4 * p + s != 20) fail($sformatf("%s: divider dividing by %0d", what, 4 * p + s));
  endtask

  // ---- calibration that cannot succeed ------------------------------------------------

  task automatic failing_calibration;
    bit reached;
    string what = "calibration with no band in reach";
    begin_case(what);
    rst_n = 1'b0;
    cycles(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait_state(ST_PARK, LOCK_CYCLES, what, reached);
    if (!reached) return;
    read(ADDR_STATUS, value);
    if (!value[2] || !cal_fail) fail($sformatf("%s: cal_fail not set (status %b)", what, value));
    read(ADDR_BAND, value);
    if (file_ok && value != nearest_band(20))
      fail($sformatf("%s: band %0d kept, the closest is %0d", what, value, nearest_band(20)));
    $display("%s: cal_fail %b, band %0d kept (closest %0d, %0.1f counts off)", label, cal_fail,
             value, file_ok ? nearest_band(20) : -1, file_ok ? band_error(value, 20) : -1.0);

    // stop the ring before the loop closes on a band that cannot lock
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
  endtask

  // ---- pump code past either end -------------------------------------------------

  // A target of 8 counts asks for a code far below 0, and 2040 counts on the
  // slowest band of this set (dC near 20) one far above 31. The band is held
  // by its override, so that only the gain can fail. Entered from standby and
  // left in standby.
  task automatic saturated_code(input logic [4:0] code_band, input logic [7:0] target,
                                input logic [4:0] expected);
    bit    reached;
    string what;
    what = $sformatf("pump code saturating at code %0d", expected);
    begin_case(what);
    write(ADDR_BAND_OVR, 8'h80 | 8'(code_band));
    write(ADDR_GAIN, target);
    write(ADDR_CTRL, 8'h05);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_state(ST_GAIN, 8, what, reached);
    if (cal_fail) fail($sformatf("%s: cal_fail still set from the search", what));
    wait_state(ST_PARK, LOCK_CYCLES, what, reached);
    if (!reached) return;
    read(ADDR_ICP, value);
    if (value != expected || !cal_fail)
      fail($sformatf("%s: icp %0d, cal_fail %b", what, value, cal_fail));
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
  endtask

  // ---- band search between two bands -----------------------------------------

  // A 128-cycle count reads one high or low with the phase at which its window
  // opens, and that phase follows the settling time. The search is therefore
  // run at eight settling times from 32 to 95 cycles, each started by a divide
  // write and stopped once the band is kept.
  task automatic tie_search(input int n);
    bit    reached;
    int    settle;
    string what;
    begin_case($sformatf("band search between two bands, divide by %0d", n));
    loop.model.lock_seen = 1'b0;
    for (int index = 0; index < 8; index++) begin
      settle = 32 + 9 * index;
      what = $sformatf("band search between two bands, divide by %0d, settling %0d", n, settle);
      write(ADDR_SETTLE, 8'(settle));
      write(ADDR_DIV, div_word(n));
      wait_state(ST_SEARCH, 4, what, reached);
      if (!reached) return;
      wait_state(ST_GAIN, 3000, what, reached);
      if (!reached) return;
      read(ADDR_BAND, value);
      if (!file_ok) fail($sformatf("%s: no parameter table to judge the band", what));
      else if (band_error(value, n) > band_error(nearest_band(n), n) + 1.0)
        fail($sformatf("%s: band %0d is %0.2f counts off, band %0d is %0.2f", what, value,
                       band_error(value, n), nearest_band(n), band_error(nearest_band(n), n)));
    end
    write(ADDR_SETTLE, 8'd32);
  endtask

  // ---- ring moved after standby ---------------------------------------------------

  // The ring comes back 1.2 times slower on the held band, beyond the band's
  // reach anywhere on the ring grid, so the loop cannot lock. lol must come
  // within two windows of the close, and the recalibration it starts must lock
  // in a higher band with vctl inside the control window.
  // The case runs at N = 20 on a slower ring because the moves beyond band 25's
  // reach at N = 22 send the search to bands 14 or 30, whose model rows hold
  // only the mid-rail point, so the model's ring stops at the gain presets.
  // Boost is off, because a loop this far from lock has pump pulses across
  // the falling edge where boost ends, which the model cannot represent.
  task automatic ring_moved(input int n);
    real        scale = 1.0 / 1.2;
    logic [4:0] band_held;
    realtime    close;
    real        reach, v;
    int         count;
    bit         reached, locked;
    string      what = "ring 1.2 times slower after standby";
    begin_case($sformatf("%s, divide by %0d", what, n));
    loop.model.lock_seen = 1'b0;
    write(ADDR_DIV, div_word(n));
    wait_state(ST_SEARCH, 4, what, reached);
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    write(ADDR_CTRL, 8'h02);
    band_held = band;

    // the held band must miss the target over the whole grid
    reach = 0.0;
    for (int k = 0; k < ring_n; k++)
      if (interpolate(0, band_held, ring_v[k]) * scale > reach)
        reach = interpolate(0, band_held, ring_v[k]) * scale;
    $display("%s: band %0d held, %0.1f MHz at most on the slower ring against %0.1f MHz", label,
             band_held, reach / 1e6, n * file_f_ref / 1e6);
    if (reach >= n * file_f_ref)
      fail($sformatf("%s: band %0d reaches the target on the slower ring", what, band_held));

    wake_moved(scale, what, reached);
    if (!reached) return;
    close = close_time;

    count = 0;
    while (count < 2 * 128 && !lol) begin
      @(posedge ref_clk);
      #2;
      count++;
    end
    if (!lol) fail($sformatf("%s: no lol within two windows of the close", what));
    else $display("%s: lol at the end of window %0d after the close", label,
                  $rtoi(($realtime - close) / (128.0 * PERIOD) + 0.5));
    wait_state(ST_SEARCH, 4, what, reached);
    expect_status(1'b0, 1'b1, 1'b0, 1'b0, what);

    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    report_lock_windows(what);
    check_error(what);
    v = loop.model.vctl / file_vdd;
    $display("%s: band %0d, icp %0d found on the slower ring, vctl at %0.3f VDD in lock", label,
             band, icp, v);
    if (band <= band_held)
      fail($sformatf("%s: band %0d found, the held band was %0d", what, band, band_held));
    if (v < 0.3 || v > 0.7)
      fail($sformatf("%s: vctl at %0.3f VDD in lock", what, v));
    write(ADDR_STATUS, 8'h02);
    expect_status(1'b1, 1'b0, 1'b0, 1'b1, what);

    // back to the measured ring, recalibrated on the next wake
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
    loop.model.lock_seen = 1'b0;
    loop.model.ring_scale = 1.0;
    write(ADDR_CTRL, 8'h05);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    check_calibration(n, what);
  endtask

  // ---- ring moved across standby --------------------------------------------------

  // vctl at which a band of the moved ring gives n f_ref, on the ring grid,
  // or -1 where it has no crossing
  function automatic real reach_vctl(input int code, input real scale, input int n);
    real low, high;
    for (int k = 1; k < ring_n; k++) begin
      low  = interpolate(0, code, ring_v[k-1]) * scale - n * file_f_ref;
      high = interpolate(0, code, ring_v[k]) * scale - n * file_f_ref;
      if (low * high <= 0.0 && low != high)
        return ring_v[k-1] + (ring_v[k] - ring_v[k-1]) * low / (low - high);
    end
    return -1.0;
  endfunction

  task automatic wake_moved(input real scale, input string what, output bit reached);
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
    loop.model.ring_scale = scale;
    cycles(50);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_state(ST_TRACK, 8, what, reached);
  endtask

  // Wait for lol or lock, whichever comes first, over at most the allowed
  // windows and one more; the window count is from the close.
  task automatic wait_lock_or_lol(output int windows);
    int count = 0;
    while (count < 17 * 128 && !lol && !lock) begin
      @(posedge ref_clk);
      #2;
      count++;
    end
    windows = $rtoi(($realtime - close_time) / (128.0 * PERIOD) + 0.5);
  endtask

  // Back to the measured ring on the next wake, recalibrated if the
  // calibration held was made on the moved ring.
  task automatic restore_ring(input bit recalibrate, input int n, input string what);
    bit reached, locked;
    @(negedge ref_clk);
    stby = 1'b1;
    wait_state(ST_STANDBY, 4, what, reached);
    loop.model.lock_seen = 1'b0;
    loop.model.ring_scale = 1.0;
    write(ADDR_CTRL, recalibrate ? 8'h05 : 8'h01);
    write(ADDR_STATUS, 8'h02);
    @(negedge ref_clk);
    stby = 1'b0;
    wait_lock(LOCK_CYCLES, what, locked);
    if (!locked) return;
    loop.model.lock_seen = 1'b1;
    if (recalibrate) check_calibration(n, what);
  endtask

  // ---- held band after a temperature swing ------------------------------------------

  // Calibrated at one temperature extreme and woken at the other, the held band
  // runs -3.8 to +4.0% off (ring runs at 1.89 V, tt). The loop must relock in
  // that band inside the control window, with no lol. Boost and lol
  // recalibration are on, so a false lol would show as a new search. The loop
  // is left locked on the moved ring.
  task automatic temperature_swing(input real scale, input int n);
    logic [4:0] band_held;
    real        expected, v;
    int         windows;
    bit         reached;
    string      what;
    what = $sformatf("held band with the ring %+0.1f%% after standby, divide by %0d",
                     100.0 * (scale - 1.0), n);
    begin_case(what);
    if (!lock) fail($sformatf("%s: not locked at the start", what));
    band_held = band;
    expected  = reach_vctl(band_held, scale, n);
    $display("%s: band %0d held, lock expected at %0.3f VDD", label, band_held, expected / file_vdd);
    loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, 8'h03);
    wake_moved(scale, what, reached);
    if (!reached) return;
    wait_lock_or_lol(windows);
    if (lol || !lock || ctrl.state != ST_TRACK || band != band_held) begin
      fail($sformatf("%s: lol %b lock %b state %0d band %0d at window %0d", what, lol, lock,
                     ctrl.state, band, windows));
      return;
    end
    loop.model.lock_seen = 1'b1;
    report_lock_windows(what);
    check_error(what);
    v = loop.model.vctl / file_vdd;
    $display("%s: vctl at %0.3f VDD in lock", label, v);
    if (v < 0.3 || v > 0.7) fail($sformatf("%s: vctl at %0.3f VDD in lock", what, v));
    cycles(2 * 128);
    if (lol || !lock) fail($sformatf("%s: lol %b lock %b two windows on", what, lol, lock));
    write(ADDR_CTRL, 8'h01);
  endtask

  // ---- ring moved by the supply beyond the held band ------------------------------

  // Calibrated at 1.89 V and woken at 1.71 V, the ring runs 15 to 22% slower
  // (ring runs at tt). Past the held band's reach lol must come within two
  // windows of the close and leave the loop closed while recalibration is off.
  // Once it is on, the next lol recalibrates and the loop locks inside the
  // control window. The ring is left moved, for the next cold start to reset.
  task automatic supply_beyond_reach(input real scale, input int n);
    logic [4:0] band_held;
    real        v;
    int         windows;
    bit         reached, locked;
    string      what;
    what = $sformatf("ring %0.2f times as fast after standby, beyond the held band, divide by %0d",
                     scale, n);
    begin_case(what);
    if (!lock) fail($sformatf("%s: not locked at the start", what));
    band_held = band;
    if (reach_vctl(band_held, scale, n) >= 0.0)
      fail($sformatf("%s: band %0d reaches the target at %0.3f VDD on the moved ring", what,
                     band_held, reach_vctl(band_held, scale, n) / file_vdd));
    loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, 8'h01);
    wake_moved(scale, what, reached);
    if (!reached) return;

    // recalibration off: lol, and the loop stays closed
    wait_lock_or_lol(windows);
    if (!lol || lock || windows > 2)
      fail($sformatf("%s: lol %b lock %b at window %0d", what, lol, lock, windows));
    else $display("%s: lol at the end of window %0d after the close", label, windows);
    cycles(2 * 128);
    if (lock || ctrl.state != ST_TRACK)
      fail($sformatf("%s: lock %b state %0d with recalibration off", what, lock, ctrl.state));

    // recalibration on
    write(ADDR_STATUS, 8'h02);
    write(ADDR_CTRL, 8'h03);
    wait_state(ST_SEARCH, 3 * 128, what, reached);
    if (!reached) return;
    expect_status(1'b0, 1'b1, 1'b0, 1'b0, what);
    wait_lock(LOCK_CYCLES, what, locked);
    if (locked) begin
      loop.model.lock_seen = 1'b1;
      report_lock_windows(what);
      check_error(what);
      v = loop.model.vctl / file_vdd;
      $display("%s: band %0d, icp %0d found on the moved ring, vctl at %0.3f VDD in lock", label,
               band, icp, v);
      if (band == band_held) fail($sformatf("%s: band %0d kept", what, band));
      if (v < 0.3 || v > 0.7) fail($sformatf("%s: vctl at %0.3f VDD in lock", what, v));
    end
  endtask

  // ---- ring moved within the held band's reach ------------------------------------

  // The held band still reaches the target on the moved ring, but outside the
  // control window. The logic must take it as a loss of lock and, with lol
  // recalibration on, lock again in a band that holds vctl inside the window.
  task automatic moved_within_reach(input real scale, input int n, input string row);
    logic [4:0] band_held;
    real        expected, v;
    int         windows;
    bit         reached, locked;
    string      what;
    what = $sformatf("ring %0.2f times as fast after standby, within the held band, divide by %0d",
                     scale, n);
    band_held = band;
    expected  = reach_vctl(band_held, scale, n) / file_vdd;
    begin_listed_case(what, row);
    $display("%s: band %0d held, reaches the target at %0.3f VDD on the moved ring", label,
             band_held, expected);

    // the case's own premise is never a listed miss
    if (!lock || expected < 0.0 || (expected >= 0.3 && expected <= 0.7)) begin
      listed_row = "";
      fail($sformatf("%s: lock %b, band %0d reaches the target at %0.3f VDD", what, lock,
                     band_held, expected));
      return;
    end
    loop.model.lock_seen = 1'b0;
    write(ADDR_CTRL, 8'h03);
    wake_moved(scale, what, reached);
    if (!reached) return;
    wait_lock_or_lol(windows);
    v = loop.model.vctl / file_vdd;
    if (!lol) begin
      fail($sformatf("%s: lock %b at window %0d in band %0d with vctl at %0.3f VDD and no lol",
                     what, lock, windows, band, v));
      restore_ring(1'b0, n, what);
      return;
    end
    $display("%s: lol at the end of window %0d after the close", label, windows);
    wait_state(ST_SEARCH, 4, what, reached);
    wait_lock(LOCK_CYCLES, what, locked);
    if (locked) begin
      loop.model.lock_seen = 1'b1;
      check_error(what);
      v = loop.model.vctl / file_vdd;
      $display("%s: band %0d found on the moved ring, vctl at %0.3f VDD in lock", label, band, v);
      if (v < 0.3 || v > 0.7) fail($sformatf("%s: vctl at %0.3f VDD in lock", what, v));
    end
    restore_ring(1'b1, n, what);
  endtask

  // ---- lock that never comes -------------------------------------------------------

  // The logic's fdiv gains an edge in one window and loses it in the next, so
  // no window is exact and the carried difference never reaches two counts.
  // Only the limit on unlocked windows can flag it. Loss of lock is first
  // forced by two dropped edges, and the limit is set to 6 windows.
  task automatic lock_never_comes;
    logic [7:0] acquire_default;
    realtime    lost;
    int         count;
    bit         locked;
    string      what = "lock that does not come within the allowed windows";
    begin_case(what);
    write(ADDR_CTRL, 8'h01);
    read(ADDR_ACQUIRE, acquire_default);
    write(ADDR_ACQUIRE, 8'd6);
    read(ADDR_ACQUIRE, value);
    if (value != 8'd6) fail($sformatf("%s: ACQUIRE reads %0d after a write of 6", what, value));
    if (!lock) fail($sformatf("%s: not locked at the start", what));

    // hand fdiv over while both copies are low
    @(posedge ref_clk);
    #15000;
    hunt_run = 1'b1;
    force_on = 1'b1;

    cycles(10);
    hunt_drop = 1'b1;
    cycles(2);
    hunt_drop = 1'b1;
    count = 0;
    while (count < 3 * 128 && !lol) begin
      @(posedge ref_clk);
      #2;
      count++;
    end
    lost = $realtime - 2;
    if (!lol || lock) fail($sformatf("%s: lol %b lock %b after two dropped edges", what, lol, lock));
    write(ADDR_STATUS, 8'h02);

    // an edge added in odd windows and dropped in even ones, mid-window
    for (int window = 1; window <= 6; window++) begin
      delay_until(lost + ((window - 1) * 128 + 64) * PERIOD);
      if (window % 2) hunt_add = 1'b1;
      else            hunt_drop = 1'b1;
      if (lol || lock)
        fail($sformatf("%s: lol %b lock %b in window %0d", what, lol, lock, window));
    end
    delay_until(lost + 6 * 128 * PERIOD + 2);
    if (!lol || lock)
      fail($sformatf("%s: lol %b lock %b at the end of window 6", what, lol, lock));
    else $display("%s: lol at the end of window 6 of a hunting count", label);
    if (ctrl.state != ST_TRACK)
      fail($sformatf("%s: state %0d, the loop should stay closed", what, ctrl.state));

    // steady again: lock returns and holds on the model's own fdiv
    write(ADDR_STATUS, 8'h02);
    wait_lock(5 * 128, what, locked);
    @(posedge ref_clk);
    #15000;
    force_on = 1'b0;
    hunt_run = 1'b0;
    write(ADDR_ACQUIRE, acquire_default);
    cycles(2 * 128);
    if (!lock || lol)
      fail($sformatf("%s: lock %b lol %b on the model's fdiv again", what, lock, lol));
  endtask

  // ==========================================================================
  // Suites
  // ==========================================================================

  // ---- own checks of the measurement ---------------------------------------------

  // The crossover of 100 uA, 300 MHz/V, N = 20 with 15 k, 24 p and 0.8 p is
  // 3.392 MHz, against 3.581 MHz for Icp R Kvco / (2 pi N) alone.
  task automatic self_test;
    bit    ok, found;
    string problem;
    file_r  = 15e3;
    file_c1 = 24e-12;
    file_c2 = 0.8e-12;
    if (magnitude(crossover(100e-6, 300e6, 20) / 3.3924e6 - 1.0) > 2e-3)
      fail($sformatf("self-test: crossover %0.4f MHz, expected 3.3924 MHz",
                     crossover(100e-6, 300e6, 20) / 1e6));
    read_params("tests/cases/params_garbled.txt", ok, problem);
    if (ok) fail("self-test: a garbled parameter file was read as good");
    read_params("tests/cases/no_such_file.txt", ok, problem);
    if (ok) fail("self-test: a missing parameter file was read as good");

    // a row is found by its whole key only
    find_row("tests/cases/pending_rows.txt", "supply_drift", found, ok);
    if (!ok || !found) fail("self-test: row supply_drift not found in pending_rows.txt");
    find_row("tests/cases/pending_rows.txt", "supply", found, ok);
    if (!ok || found) fail("self-test: a key's prefix was taken as a row");
    find_row("tests/cases/pending_rows.txt", "drift", found, ok);
    if (!ok || found) fail("self-test: a word of a reason was taken as a row");
    find_row("tests/cases/no_such_file.txt", "supply_drift", found, ok);
    if (ok) fail("self-test: a missing pending list was read as good");
  endtask

  initial begin
    string problem;
    bit    reached, locked;
    if (SET == 0) self_test;
    read_params(params_path, file_ok, problem);
    if (!file_ok) fail(problem);
    watch_rules = 1'b1;

    case (SET)
      0: begin
        cold_start(20, "cold start");
        refused_writes;
        overrides;
        standby_wake(50);
        steady_error(0.007, 1'b0);
        steady_error(-0.007, 1'b1);
        divide_change(22);
        valid_after_write_in_standby(20);
        valid_after_standby_in_search;
        reset_in_sequence;
        cold_start(18, "cold start");
        cold_start(22, "cold start");
        moved_within_reach(1.2, 22, "vctl_window_lock");
        end_listed_case;
        lock_never_comes;
        ring_moved(20);
      end
      1: begin
        cold_start(20, "cold start");
        standby_wake(50);
        cold_start(18, "cold start");
        temperature_swing(1.0 - 0.038, 18);
        cold_start(22, "cold start");
        temperature_swing(1.040, 22);
        moved_within_reach(1.15, 22, "supply_drift");
        end_listed_case;
      end
      2: begin
        cold_start(20, "cold start");
        standby_wake(50);
        cold_start(18, "cold start");
        moved_within_reach(1.0 / 1.15, 18, "supply_drift");
        end_listed_case;
        supply_beyond_reach(1.0 / 1.22, 18);
        cold_start(22, "cold start");
      end
      3: begin
        failing_calibration;
        saturated_code(5'd31, 8'd1, 5'd0);
        saturated_code(5'd0, 8'd255, 5'd31);
      end
      default: begin
        cold_start(20, "cold start");
        tie_search(18);
        tie_search(20);
        tie_search(22);
        write(ADDR_DIV, div_word(20));
        wait_state(ST_SEARCH, 4, "divide write of 20", reached);
        wait_lock(LOCK_CYCLES, "divide write of 20", locked);
        if (locked) loop.model.lock_seen = 1'b1;
      end
    endcase

    // park in standby, so a finished set costs no loop time while the others run
    @(negedge ref_clk);
    stby = 1'b1;
    cycles(4);

    if (SET <= 2)
      $display("%s: lock at most %0d windows after a close", label, lock_windows_most);
    if (misses != 0)
      $display("%s: %0d checks missed in cases listed in signoff/pending", label, misses);
    failures += loop.model.assert_failures;
    if (loop.model.assert_failures != 0)
      $display("FAIL %s: %0d model assertions", label, loop.model.assert_failures);
    done = 1'b1;
  end

endmodule

// ===========================================================================
// Parameter sets
// ===========================================================================

module pll_ctrl_tb;

  // the longest suite, band_tie, is about 1.2 ms of loop time
  localparam int LIMIT_CYCLES = 120000;

  ctrl_harness #(.SET(0)) tt ();
  ctrl_harness #(.SET(1)) ss_hot ();
  ctrl_harness #(.SET(2)) ff_cold ();
  ctrl_harness #(.SET(3)) no_band ();
  ctrl_harness #(.SET(4)) band_tie ();

  int failures, cases;

  initial begin
    fork
      wait (tt.done && ss_hot.done && ff_cold.done && no_band.done && band_tie.done);
      repeat (LIMIT_CYCLES) @(posedge tt.ref_clk);
    join_any
    disable fork;

    failures = tt.failures + ss_hot.failures + ff_cold.failures + no_band.failures
             + band_tie.failures;
    cases    = tt.cases + ss_hot.cases + ff_cold.cases + no_band.cases + band_tie.cases;
    if (!tt.done)       begin failures++; $display("FAIL tt: suite did not finish"); end
    if (!ss_hot.done)   begin failures++; $display("FAIL ss_hot: suite did not finish"); end
    if (!ff_cold.done)  begin failures++; $display("FAIL ff_cold: suite did not finish"); end
    if (!no_band.done)  begin failures++; $display("FAIL no_band: suite did not finish"); end
    if (!band_tie.done) begin failures++; $display("FAIL band_tie: suite did not finish"); end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("listed_misses = %0d", tt.misses + ss_hot.misses + ff_cold.misses + no_band.misses
                                     + band_tie.misses);
    $finish;
  end

endmodule
