// ---------------------------------------------------------------------------
// pll_model.sv: real-number model of the charge-pump loop
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module pll_model #(
  parameter string PARAMS = "",
  parameter real   STEP   = 250e-12        // largest integration step (s)
) (
  input  wire       ref_clk,
  output reg        fdiv,
  input  wire [4:0] band,
  input  wire [4:0] icp,
  input  wire       boost,
  input  wire [1:0] preset,
  input  wire [3:0] p,
  input  wire [1:0] s,
  input  wire       en_bias, en_vco, en_pfd, en_cp, rst_div
);

  // ---- parameters from the file --------------------------------------------

  localparam integer GRID   = 64;           // longest table row
  localparam integer FIELDS = GRID + 2;     // key, index and one row
  localparam integer CODES  = 32;

  string  corner;
  real    vdd, f_ref, r, r_boost, c1, c2, g_leak, preset_r;
  real    t_reset, t_div, t_cp_on;
  real    ring_settled, q_boost_fall, q_boost_next;
  real    preset_v [0:3];

  integer ring_points, pump_points, wake_points;
  real    ring_vctl [0:GRID-1];
  real    pump_vctl [0:GRID-1];
  real    wake_t    [0:GRID-1];
  real    wake_ratio[0:GRID-1];
  real    ring_f    [0:CODES*GRID-1];
  real    pump_i    [0:4*CODES*GRID-1];   // up, dn, up_boost, dn_boost
  real    pump_cap  [0:4*GRID-1];         // same order, on pump_vctl
  integer cap_points[0:3];
  real    zero_vctl [0:GRID-1];
  real    zero_q    [0:4*GRID-1];         // code 0, code 31, boosted code 0, boosted code 31
  integer zero_points, zero_rows[0:3];
  reg     zero_chain[0:1];                // normal and boosted rows given
  integer ring_rows [0:CODES-1];
  integer pump_rows [0:4*CODES-1];
  integer wake_ratio_points;

  real    tau_preset;                       // slowest preset time constant (s)
  reg     loaded = 1'b0;

  // ---- observable state ----------------------------------------------------

  real    vctl       = 0.0;                 // V
  real    f_vco      = 0.0;                 // Hz
  real    last_error = 0.0;                 // s, positive when fdiv lags
  real    last_ref_time = 0.0;              // s, ref edge paired with last_error
  integer cycles     = 0;                   // detector cycles paired so far
  integer slips      = 0;                   // cycle slips after lock_seen
  integer slips_total = 0;
  integer assert_failures = 0;
  integer param_defaults = 0;               // optional keys missing from the file
  reg     lock_seen  = 1'b0;                // set by the testbench

  // ---- loop state ----------------------------------------------------------

  real    t_state, v1, v2, theta;           // time, C1 top, vctl, ring cycles run
  real    t_vco_on;
  real    ring_scale = 1.0;                 // +ring_scale= forces a band residual

  reg [4:0] band_q, icp_q;
  reg [1:0] preset_q;
  reg       boost_q, bias_q, vco_q;
  reg       pump_ready = 1'b0;
  reg       up = 1'b0, dn = 1'b0;

  // next divider action
  integer divider_generation = 0;
  integer divider_tick = 0;
  real    next_t, next_v1, next_v2, next_theta;
  reg     next_reached, next_lazy;
  integer next_action;

  // tokens cancelling stale delayed events
  integer reset_token = 0, reset_tick = 0;
  integer pump_token = 0, pump_tick = 0;

  // detector pairing and assertions
  real    ref_last = -1.0, ref_before = -1.0;
  integer ref_count = 0;
  integer pair_last = -1;
  real    fdiv_waiting = -1.0;
  real    preset_since = 0.0;
  reg     rail_bad = 1'b0, window_bad = 1'b0;

  // ---- parameter file ------------------------------------------------------

  string  tokens [0:FIELDS-1];
  integer token_count;
  real    row [0:GRID-1];

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;   // space, tab, LF, CR
  endfunction

  // strict decimal number with optional exponent; atoreal accepts trailing junk
  function automatic bit is_number(input string text);
    integer i, digits;
    begin
      i = 0;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (i < text.len() && text[i] == ".") begin
        i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      end
      if (digits == 0) return 0;
      if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
        i++;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        digits = 0;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (digits == 0) return 0;
      end
      return i == text.len();
    end
  endfunction

  task automatic split(input string line, input string where);
    integer i, start;
    begin
      token_count = 0;
      i = 0;
      while (i < line.len()) begin
        while (i < line.len() && is_blank(line[i])) i++;
        if (i >= line.len()) break;
        start = i;
        while (i < line.len() && !is_blank(line[i])) i++;
        if (token_count == FIELDS)
          $fatal(1, "%s: more than %0d fields", where, FIELDS);
        tokens[token_count] = line.substr(start, i - 1);
        token_count++;
      end
    end
  endtask

  // Icarus mishandles methods called on elements of a string array, so each
  // token is copied to a plain string first
  function automatic real number(input integer index, input string where);
    string text;
    begin
      text = tokens[index];
      if (!is_number(text)) $fatal(1, "%s: '%s' is not a number", where, text);
      return text.atoreal();
    end
  endfunction

  function automatic integer code_of(input string where);
    string  text;
    integer value;
    begin
      if (token_count < 2)
        $fatal(1, "%s: %s without its index", where, tokens[0]);
      text = tokens[1];
      if (text.len() > 2 || !is_digit(text[0]) || (text.len() == 2 && !is_digit(text[1])))
        $fatal(1, "%s: index '%s' is not an integer", where, text);
      value = text.atoi();
      if (value >= CODES)
        $fatal(1, "%s: index %0d outside 0 to %0d", where, value, CODES - 1);
      return value;
    end
  endfunction

  function automatic real scalar(input string where);
    begin
      if (token_count != 2)
        $fatal(1, "%s: %s takes one value, found %0d", where, tokens[0], token_count - 1);
      return number(1, where);
    end
  endfunction

  localparam integer KEYS     = 29;
  localparam integer REQUIRED = 17;         // keys from 17 on have defaults

  function automatic string key_name(input integer index);
    case (index)
      0:  return "corner";     1:  return "vdd";        2:  return "f_ref";
      3:  return "r";          4:  return "r_boost";    5:  return "c1";
      6:  return "c2";         7:  return "g_leak";     8:  return "preset_v";
      9:  return "preset_r";   10: return "t_reset";    11: return "t_div";
      12: return "t_cp_on";    13: return "ring_vctl";  14: return "pump_vctl";
      15: return "wake_t";     16: return "wake_ratio"; 17: return "ring_settled";
      18: return "q_boost_fall"; 19: return "q_boost_next";
      20: return "cap_up";     21: return "cap_dn";
      22: return "cap_up_boost"; 23: return "cap_dn_boost";
      24: return "q_zero_vctl";
      25: return "q_zero_code0";       26: return "q_zero_code31";
      27: return "q_zero_boost_code0"; 28: return "q_zero_boost_code31";
      default: return "";
    endcase
  endfunction

  function automatic integer key_index(input string key);
    integer i;
    begin
      for (i = 0; i < KEYS; i++)
        if (key == key_name(i)) return i;
      return -1;
    end
  endfunction

  task automatic load(input string path);
    integer fd, line_number, i, code, kind;
    string  line, where, key;
    bit     seen [0:KEYS-1];
    begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "pll_model: cannot open parameter file '%s'", path);

      for (i = 0; i < KEYS; i++) seen[i] = 1'b0;
      for (i = 0; i < CODES; i++) ring_rows[i] = -1;
      for (i = 0; i < 4 * CODES; i++) pump_rows[i] = -1;
      ring_points = 0;
      pump_points = 0;
      wake_points = 0;
      wake_ratio_points = 0;
      zero_points = 0;
      for (i = 0; i < 4; i++) zero_rows[i] = 0;
      line_number = 0;

      while ($fgets(line, fd)) begin
        line_number++;
        $sformat(where, "%s:%0d", path, line_number);
        split(line, where);
        if (token_count == 0 || tokens[0][0] == "#") continue;
        key = tokens[0];

        // table rows are counted per index, every other key once
        if (key == "f" || key == "up" || key == "dn" || key == "up_boost" || key == "dn_boost") begin
          code = code_of(where);
          if (token_count - 2 > GRID) $fatal(1, "%s: more than %0d values", where, GRID);
          if (key == "f") begin
            if (ring_rows[code] >= 0) $fatal(1, "%s: second f row for band %0d", where, code);
            ring_rows[code] = token_count - 2;
            for (i = 2; i < token_count; i++) begin
              ring_f[code * GRID + i - 2] = number(i, where);
              if (ring_f[code * GRID + i - 2] < 0.0) $fatal(1, "%s: negative frequency", where);
            end
          end else begin
            kind = key == "up" ? 0 : key == "dn" ? 1 : key == "up_boost" ? 2 : 3;
            if (pump_rows[kind * CODES + code] >= 0)
              $fatal(1, "%s: second %s row for code %0d", where, key, code);
            pump_rows[kind * CODES + code] = token_count - 2;
            for (i = 2; i < token_count; i++) begin
              pump_i[(kind * CODES + code) * GRID + i - 2] = number(i, where);
              if (pump_i[(kind * CODES + code) * GRID + i - 2] < 0.0)
                $fatal(1, "%s: negative pump current", where);
            end
          end
          continue;
        end

        code = key_index(key);
        if (code < 0) $fatal(1, "%s: unknown key '%s'", where, key);
        if (seen[code]) $fatal(1, "%s: key %s given twice", where, key);
        seen[code] = 1'b1;

        case (code)
          0: begin
            if (token_count != 2) $fatal(1, "%s: corner takes one name", where);
            corner = tokens[1];
          end
          1:  vdd      = scalar(where);
          2:  f_ref    = scalar(where);
          3:  r        = scalar(where);
          4:  r_boost  = scalar(where);
          5:  c1       = scalar(where);
          6:  c2       = scalar(where);
          7:  g_leak   = scalar(where);
          8: begin
            if (token_count != 4) $fatal(1, "%s: preset_v takes three taps", where);
            for (i = 1; i <= 3; i++) preset_v[i] = number(i, where);
          end
          9:  preset_r = scalar(where);
          10: t_reset  = scalar(where);
          11: t_div    = scalar(where);
          12: t_cp_on  = scalar(where);
          17: ring_settled = scalar(where);
          18: q_boost_fall = scalar(where);
          19: q_boost_next = scalar(where);
          20, 21, 22, 23: begin
            if (token_count - 1 > GRID) $fatal(1, "%s: more than %0d values", where, GRID);
            for (i = 1; i < token_count; i++) begin
              pump_cap[(code - 20) * GRID + i - 1] = number(i, where);
              if (pump_cap[(code - 20) * GRID + i - 1] < 0.0)
                $fatal(1, "%s: negative pump capacitance", where);
            end
            cap_points[code - 20] = token_count - 1;
          end
          25, 26, 27, 28: begin
            if (token_count < 3) $fatal(1, "%s: %s needs two values or more", where, key);
            if (token_count - 1 > GRID) $fatal(1, "%s: more than %0d values", where, GRID);
            for (i = 1; i < token_count; i++)
              zero_q[(code - 25) * GRID + i - 1] = number(i, where);
            zero_rows[code - 25] = token_count - 1;
          end
          default: begin                  // ring_vctl, pump_vctl, wake_t, wake_ratio, q_zero_vctl
            if (token_count < 3) $fatal(1, "%s: %s needs two values or more", where, key);
            if (token_count - 1 > GRID) $fatal(1, "%s: more than %0d values", where, GRID);
            for (i = 1; i < token_count; i++) begin
              row[i - 1] = number(i, where);
              if (code != 16 && i > 1 && row[i - 1] <= row[i - 2])
                $fatal(1, "%s: %s is not rising", where, key);
            end
            for (i = 0; i < token_count - 1; i++)
              case (code)
                13: ring_vctl[i]  = row[i];
                14: pump_vctl[i]  = row[i];
                15: wake_t[i]     = row[i];
                24: zero_vctl[i]  = row[i];
                default: wake_ratio[i] = row[i];
              endcase
            case (code)
              13: ring_points       = token_count - 1;
              14: pump_points       = token_count - 1;
              15: wake_points       = token_count - 1;
              24: zero_points       = token_count - 1;
              default: wake_ratio_points = token_count - 1;
            endcase
          end
        endcase
      end
      $fclose(fd);

      // completeness
      for (i = 0; i < REQUIRED; i++)
        if (!seen[i]) $fatal(1, "%s: missing key %s", path, key_name(i));

      // Files written before these keys existed load with the old
      // behaviour; param_defaults counts the keys taken so.
      param_defaults = 0;
      if (!seen[17]) begin ring_settled = 1.0; param_defaults++; end
      if (!seen[18]) begin q_boost_fall = 0.0; param_defaults++; end
      if (!seen[19]) begin q_boost_next = 0.0; param_defaults++; end
      for (kind = 0; kind < 4; kind++)
        if (!seen[20 + kind]) begin
          for (i = 0; i < pump_points; i++) pump_cap[kind * GRID + i] = 0.0;
          cap_points[kind] = pump_points;
          param_defaults++;
        end else if (cap_points[kind] != pump_points) begin
          $fatal(1, "%s: %s has %0d values, pump_vctl has %0d", path, key_name(20 + kind),
                 cap_points[kind], pump_points);
        end
      // A chain's zero-offset rows come as a pair on their own grid. A chain
      // without them adds no charge at zero offset beyond the pump table's.
      for (kind = 0; kind < 2; kind++) begin
        zero_chain[kind] = seen[25 + 2 * kind] && seen[26 + 2 * kind];
        if (seen[25 + 2 * kind] != seen[26 + 2 * kind])
          $fatal(1, "%s: %s and %s come together", path, key_name(25 + 2 * kind), key_name(26 + 2 * kind));
        if (!zero_chain[kind]) param_defaults += 2;
      end
      if (!seen[24]) param_defaults++;
      if ((zero_chain[0] || zero_chain[1]) && !seen[24])
        $fatal(1, "%s: zero-offset charges without q_zero_vctl", path);
      for (kind = 0; kind < 4; kind++)
        if (seen[25 + kind] && zero_rows[kind] != zero_points)
          $fatal(1, "%s: %s has %0d values, q_zero_vctl has %0d", path, key_name(25 + kind),
                 zero_rows[kind], zero_points);
      for (i = 0; i < CODES; i++)
        if (ring_rows[i] != ring_points)
          $fatal(1, "%s: f row of band %0d has %0d values, ring_vctl has %0d",
                 path, i, ring_rows[i] < 0 ? 0 : ring_rows[i], ring_points);
      for (kind = 0; kind < 4; kind++)
        for (i = 0; i < CODES; i++)
          if (pump_rows[kind * CODES + i] != pump_points)
            $fatal(1, "%s: %s row of code %0d has %0d values, pump_vctl has %0d", path,
                   kind == 0 ? "up" : kind == 1 ? "dn" : kind == 2 ? "up_boost" : "dn_boost",
                   i, pump_rows[kind * CODES + i] < 0 ? 0 : pump_rows[kind * CODES + i],
                   pump_points);
      if (wake_ratio_points != wake_points)
        $fatal(1, "%s: wake_ratio has %0d values, wake_t has %0d", path, wake_ratio_points, wake_points);

      // physical range
      if (!(vdd > 0.0 && f_ref > 0.0 && r > 0.0 && r_boost > 0.0 && c1 > 0.0 && c2 > 0.0 &&
            preset_r > 0.0))
        $fatal(1, "%s: vdd, f_ref, r, r_boost, c1, c2 and preset_r must be positive", path);
      if (g_leak < 0.0 || t_reset < 0.0 || t_div < 0.0 || t_cp_on < 0.0)
        $fatal(1, "%s: g_leak, t_reset, t_div and t_cp_on must not be negative", path);
      for (i = 0; i < wake_points; i++)
        if (wake_ratio[i] <= 0.0) $fatal(1, "%s: wake_ratio must be positive", path);
      if (ring_settled <= 0.0) $fatal(1, "%s: ring_settled must be positive", path);
    end
  endtask

  // ---- tables --------------------------------------------------------------

  // Segment searches start from the last segment used, because the control
  // voltage moves little between calls and vvp loops are slow.
  integer ring_segment = 1, pump_segment = 1;

  function real ring_table(input integer code, input real v);
    real a, b;
    begin
      if (v <= ring_vctl[0]) return ring_f[code * GRID];
      if (v >= ring_vctl[ring_points - 1]) return ring_f[code * GRID + ring_points - 1];
      while (ring_vctl[ring_segment] < v) ring_segment++;
      while (ring_vctl[ring_segment - 1] > v) ring_segment--;
      a = ring_f[code * GRID + ring_segment - 1];
      b = ring_f[code * GRID + ring_segment];
      return a + (b - a) * (v - ring_vctl[ring_segment - 1]) /
             (ring_vctl[ring_segment] - ring_vctl[ring_segment - 1]);
    end
  endfunction

  function real pump_table(input integer line, input real v);
    real a, b;
    begin
      // Past the grid an up current falls linearly to zero at vdd and a down
      // current to zero at ground, because no pump drives past its own rail.
      if (v <= pump_vctl[0])
        return (line % (2 * CODES)) < CODES ? pump_i[line * GRID]
             : pump_i[line * GRID] * (v > 0.0 ? v / pump_vctl[0] : 0.0);
      if (v >= pump_vctl[pump_points - 1])
        return (line % (2 * CODES)) >= CODES ? pump_i[line * GRID + pump_points - 1]
             : pump_i[line * GRID + pump_points - 1] *
               (v < vdd ? (vdd - v) / (vdd - pump_vctl[pump_points - 1]) : 0.0);
      while (pump_vctl[pump_segment] < v) pump_segment++;
      while (pump_vctl[pump_segment - 1] > v) pump_segment--;
      a = pump_i[line * GRID + pump_segment - 1];
      b = pump_i[line * GRID + pump_segment];
      return a + (b - a) * (v - pump_vctl[pump_segment - 1]) /
             (pump_vctl[pump_segment] - pump_vctl[pump_segment - 1]);
    end
  endfunction

  // capacitance behind the pump's conducting switches, flat past the grid
  function real cap_table(input integer kind, input real v);
    integer k;
    begin
      if (v <= pump_vctl[0]) return pump_cap[kind * GRID];
      if (v >= pump_vctl[pump_points - 1]) return pump_cap[kind * GRID + pump_points - 1];
      k = 1;
      while (pump_vctl[k] < v) k++;
      return pump_cap[kind * GRID + k - 1] + (pump_cap[kind * GRID + k] - pump_cap[kind * GRID + k - 1]) *
             (v - pump_vctl[k - 1]) / (pump_vctl[k] - pump_vctl[k - 1]);
    end
  endfunction

  function real wake_table(input real t);
    integer k;
    begin
      if (t >= wake_t[wake_points - 1]) return wake_ratio[wake_points - 1];
      if (t <= wake_t[0]) return wake_ratio[0];
      k = 1;
      while (wake_t[k] < t) k++;
      return wake_ratio[k - 1] + (wake_ratio[k] - wake_ratio[k - 1]) *
             (t - wake_t[k - 1]) / (wake_t[k] - wake_t[k - 1]);
    end
  endfunction

  function bit ring_running;
    return vco_q === 1'b1 && bias_q === 1'b1 && !$isunknown(band_q);
  endfunction

  function real ring_frequency(input real v, input real t);
    begin
      if (!ring_running()) return 0.0;
      return ring_table(band_q, v) * wake_table(t - t_vco_on) * ring_settled * ring_scale;
    end
  endfunction

  function real pump_current(input real v);
    integer base;
    real    current;
    begin
      if (!(pump_ready && bias_q === 1'b1) || $isunknown(icp_q) || !(up || dn)) return 0.0;
      base = boost_q === 1'b1 ? 2 * CODES : 0;
      current = 0.0;
      if (up) current = current + pump_table(base + icp_q, v);
      if (dn) current = current - pump_table(base + CODES + icp_q, v);
      return current;
    end
  endfunction

  // The nodes behind a conducting switch follow vctl and are handed back to
  // the replica when it opens, so they only add to C2 while the pump drives.
  function real drive_cap(input real v);
    integer base;
    real    cap;
    begin
      if (!(pump_ready && bias_q === 1'b1) || $isunknown(icp_q) || !(up || dn)) return 0.0;
      base = boost_q === 1'b1 ? 2 : 0;
      cap = 0.0;
      if (up) cap = cap + cap_table(base, v);
      if (dn) cap = cap + cap_table(base + 1, v);
      return cap;
    end
  endfunction

  // Charge that the chain delivers at zero phase offset beyond what the pump
  // table gives over the reset pulse, at code icp_q, linear in the code
  // between 0 and 31. Past the grid the excess at its end is held, because
  // the table's up and down currents part near the rails, where the chain
  // was not measured.
  function real zero_offset_excess(input real v);
    integer kind, line, k;
    real    w, share, low, high, measured, own;
    begin
      kind = boost_q === 1'b1 ? 1 : 0;
      if (!zero_chain[kind] || $isunknown(icp_q)) return 0.0;
      w = v < zero_vctl[0] ? zero_vctl[0] : v > zero_vctl[zero_points - 1] ? zero_vctl[zero_points - 1] : v;
      k = 1;
      while (k < zero_points - 1 && zero_vctl[k] < w) k++;
      share = (w - zero_vctl[k - 1]) / (zero_vctl[k] - zero_vctl[k - 1]);
      line  = 2 * kind * GRID;
      low   = zero_q[line + k - 1] + (zero_q[line + k] - zero_q[line + k - 1]) * share;
      line  = line + GRID;
      high  = zero_q[line + k - 1] + (zero_q[line + k] - zero_q[line + k - 1]) * share;
      measured = low + (high - low) * icp_q / (CODES - 1.0);
      own = (pump_table(2 * kind * CODES + icp_q, w) - pump_table(2 * kind * CODES + CODES + icp_q, w)) * t_reset;
      return measured - own;
    end
  endfunction

  // ---- filter and ring integration -----------------------------------------

  // Exact response of the filter over h to a constant current into vctl, and
  // the integral of vctl over the step.
  task filter_step(input real h, input real current, input real extra, inout real x1, inout real x2,
                   output real area);
    real rs, cv, total, mean, diff, tau, settled, decay;
    real gr, gp, tap, a11, a12, a21, a22, trace, det, disc, l1, l2, e1, e2;
    real d, s1, s2, y1, y2, p1, p2;
    begin
      rs = boost_q === 1'b1 ? r_boost : r;
      cv = c2 + extra;
      if (preset_q === 2'b00 || $isunknown(preset_q)) begin
        total   = c1 + cv;
        mean    = (c1 * x1 + cv * x2) / total;
        tau     = rs * c1 * cv / total;
        settled = current * rs * c1 / total;
        decay   = $exp(-h / tau);
        area    = mean * h + current * h * h / (2.0 * total) +
                  c1 / total * (settled * h + ((x2 - x1) - settled) * tau * (1.0 - decay));
        mean    = mean + current * h / total;
        diff    = settled + ((x2 - x1) - settled) * decay;
        x2      = mean + c1 / total * diff;
        x1      = mean - cv / total * diff;
      end else begin
        gr  = 1.0 / rs;
        gp  = 1.0 / preset_r;
        tap = preset_v[preset_q];
        d   = gp * (2.0 * gr + gp);
        s2  = ((current + gp * tap) * (gr + gp) + gr * gp * tap) / d;
        s1  = (gr * (current + gp * tap) + (gr + gp) * gp * tap) / d;
        a11 = -(gr + gp) / cv;  a12 = gr / cv;
        a21 = gr / c1;          a22 = -(gr + gp) / c1;
        trace = a11 + a22;
        det   = a11 * a22 - a12 * a21;
        disc  = $sqrt(trace * trace / 4.0 - det);
        l1 = trace / 2.0 + disc;
        l2 = trace / 2.0 - disc;
        e1 = $exp(l1 * h);
        e2 = $exp(l2 * h);
        y2 = x2 - s2;
        y1 = x1 - s1;
        p1 = ((a11 - l2) * y2 + a12 * y1) / (l1 - l2);
        p2 = ((a11 - l1) * y2 + a12 * y1) / (l1 - l2);
        area = s2 * h + p1 * (e1 - 1.0) / l1 - p2 * (e2 - 1.0) / l2;
        x2 = s2 + e1 * p1 - e2 * p2;
        x1 = s1 + (e1 * (a21 * y2 + (a22 - l2) * y1) - e2 * (a21 * y2 + (a22 - l1) * y1)) / (l1 - l2);
      end
    end
  endtask

  // Table segment holding v: 0 below the grid, ring_points above it.
  function integer segment_of(input real v);
    integer k;
    begin
      if (v < ring_vctl[0]) return 0;
      if (v >= ring_vctl[ring_points - 1]) return ring_points;
      k = 1;
      while (ring_vctl[k] <= v) k++;
      return k;
    end
  endfunction

  // The ring frequency is linear in vctl inside a segment, so with the pump
  // idle and the wake transient over the phase is exact over any interval
  // that vctl spends inside one segment.
  function bit smooth(input real t);
    return !(pump_ready && bias_q === 1'b1 && (up || dn)) &&
           t - t_vco_on >= wake_t[wake_points - 1];
  endfunction

  // Exact jump over h in smooth conditions; ok is cleared and nothing changes
  // if vctl leaves its segment.
  task jump(input real h, inout real t, inout real x1, inout real x2, inout real phase,
            output reg ok);
    integer k;
    real    y1, y2, area, slope, offset, ratio;
    begin
      k  = segment_of(x2);
      y1 = x1;
      y2 = x2;
      filter_step(h, -g_leak * x2, 0.0, y1, y2, area);
      ok = segment_of(y2) == k || !ring_running();
      if (ok) begin
        ratio = ring_running() ? wake_ratio[wake_points - 1] * ring_settled * ring_scale : 0.0;
        if (k == 0 || k == ring_points) begin
          slope  = 0.0;
          offset = ring_f[band_q * GRID + (k == 0 ? 0 : ring_points - 1)];
        end else begin
          slope  = (ring_f[band_q * GRID + k] - ring_f[band_q * GRID + k - 1]) /
                   (ring_vctl[k] - ring_vctl[k - 1]);
          offset = ring_f[band_q * GRID + k - 1] - slope * ring_vctl[k - 1];
        end
        phase = phase + ratio * (offset * h + slope * area);
        t  = t + h;
        x1 = y1;
        x2 = y2;
      end
    end
  endtask

  // One step of filter and ring phase, the phase trapezoidal in frequency;
  // frequency holds the ring frequency at the start and returns it at the end.
  // While the pump drives, its current is taken at the midpoint of a trial
  // step, because the tables fall steeply near the rails.
  task loop_step(input real h, inout real t, inout real x1, inout real x2,
                 inout real phase, inout real frequency);
    real start, current, cap, y1, y2, area;
    begin
      start = frequency;
      current = pump_current(x2);
      cap = drive_cap(x2);
      if (current != 0.0 || cap != 0.0) begin
        y1 = x1;
        y2 = x2;
        filter_step(h, current - g_leak * x2, cap, y1, y2, area);
        current = pump_current((x2 + y2) / 2.0);
        cap = drive_cap((x2 + y2) / 2.0);
      end
      filter_step(h, current - g_leak * x2, cap, x1, x2, area);
      t = t + h;
      frequency = ring_frequency(x2, t);
      phase = phase + h * (start + frequency) / 2.0;
    end
  endtask

  // pump pulses are short, so a finer step there costs little
  function real step_limit;
    return pump_ready && (up || dn) ? STEP / 5.0 : STEP;
  endfunction

  // Bring the state to the present time under the conditions held so far.
  task sync;
    real now, h, frequency;
    reg  ok;
    begin
      now = $realtime * 1e-12;
      while (t_state < now) begin
        // halve the jump until vctl stays in its segment
        h  = now - t_state;
        ok = 1'b0;
        while (smooth(t_state) && !ok) begin
          jump(h, t_state, v1, v2, theta, ok);
          if (h < STEP) break;
          h = h / 2.0;
        end
        if (!ok) begin
          h = now - t_state;
          if (h > step_limit()) h = step_limit();
          frequency = ring_frequency(v2, t_state);
          loop_step(h, t_state, v1, v2, theta, frequency);
        end
      end
      vctl  = v2;
      f_vco = ring_frequency(v2, t_state);
      check_vctl;
    end
  endtask

  // ---- divider -------------------------------------------------------------

  // The divider counts ring cycles, which are the integer crossings of theta,
  // and is scheduled only at its own actions. Its reset is synchronous, so it
  // takes effect at the first crossing while rst_div is high, and a stopped
  // ring holds the count.
  localparam integer NONE = 0, CLEAR = 1, FALL = 2, RISE = 3;

  real    count_zero = 0.0;                 // theta of the crossing where the count was zero
  reg     held = 1'b0;                      // reset taken at a crossing since rst_div rose
  integer action;

  task divider_target(output real target);
    real    edges;
    integer n;
    begin
      n = $isunknown({p, s}) ? 0 : 4 * p + s;
      edges = $floor(theta);
      action = NONE;
      target = 0.0;
      if (rst_div !== 1'b0) begin
        if (!held) begin
          action = CLEAR;
          target = edges + 1.0;
        end
      end else if (n > 0) begin
        if (n >= 2 && count_zero + n / 2 > edges) begin
          action = FALL;
          target = count_zero + n / 2;
        end else begin
          action = RISE;
          target = count_zero + n > edges ? count_zero + n : edges + 1.0;
        end
      end
    end
  endtask

  task divider_act;
    begin
      case (action)
        CLEAR: begin
          held = 1'b1;
          fdiv <= #(t_div * 1e12) 1'b0;
        end
        FALL: fdiv <= #(t_div * 1e12) 1'b0;
        RISE: begin
          count_zero = $floor(theta + 0.5);
          fdiv <= #(t_div * 1e12) 1'b1;
        end
      endcase
    end
  endtask

  always @(rst_div) begin
    if (loaded) begin
      sync;
      if (rst_div === 1'b0 && held) count_zero = $floor(theta);
      held = 1'b0;
      predict;
    end
  end

  // ---- divider event prediction --------------------------------------------

  // Trapezoidal step toward target, which is cut at the crossing if the step
  // reaches it; the phase inside the step is f0*s + (f1 - f0)*s^2/(2h).
  task trapezoid_toward(input real target, inout real t, inout real x1, inout real x2,
                        inout real phase, output reg found);
    real t0, x10, x20, phase0, f0, frequency, h, a, c, root, fraction;
    begin
      t0 = t;  x10 = x1;  x20 = x2;  phase0 = phase;
      f0 = ring_frequency(x2, t);
      frequency = f0;
      h = step_limit();
      if (f0 > 0.0 && 1.02 * (target - phase) / f0 < h) h = 1.02 * (target - phase) / f0;
      loop_step(h, t, x1, x2, phase, frequency);
      found = phase >= target;
      if (found) begin
        a = (frequency - f0) / (2.0 * h);
        c = phase0 - target;
        root = f0 * f0 - 4.0 * a * c;
        fraction = root > 0.0 && f0 + $sqrt(root) > 0.0 ? -2.0 * c / (f0 + $sqrt(root)) : h;
        if (fraction > h) fraction = h;
        if (fraction < 0.0) fraction = 0.0;
        t = t0;  x1 = x10;  x2 = x20;  phase = phase0;  frequency = f0;
        loop_step(fraction, t, x1, x2, phase, frequency);
        if (phase < target) phase = target;
      end
    end
  endtask

  // Newton's method on the exact phase in smooth conditions; found stays
  // clear when vctl leaves its segment or the crossing lies beyond HORIZON.
  localparam real HORIZON = 1e-6;

  task newton_toward(input real target, inout real t, inout real x1, inout real x2,
                     inout real phase, output reg found);
    real    h, step, ty, y1, y2, py, frequency;
    reg     ok;
    integer i;
    begin
      found = 1'b0;
      frequency = ring_frequency(x2, t);
      h = frequency > 0.0 ? (target - phase) / frequency : -1.0;
      ok = h > 0.0 && h <= HORIZON;
      for (i = 0; i < 8 && ok; i++) begin
        ty = t;  y1 = x1;  y2 = x2;  py = phase;
        jump(h, ty, y1, y2, py, ok);
        frequency = ring_frequency(y2, ty);
        if (ok && frequency > 0.0) begin
          step = (target - py) / frequency;
          h = h + step;
          ok = h > 0.0 && h <= HORIZON;
          if (step < 1e-16 && step > -1e-16) i = 8;
        end else begin
          ok = 1'b0;
        end
      end
      if (ok) begin
        jump(h, t, x1, x2, phase, ok);
        if (ok && phase < target) phase = target;
        found = ok;
      end
    end
  endtask

  // Schedules the next divider action. While the pump drives or the ring is
  // waking, the state is only brought up to date every LAZY until the action
  // is near, and the search then stops four short steps ahead, because those
  // conditions end soon or need short steps anyway.
  localparam real LAZY = 1e-9;

  task predict;
    real    target, t, x1, x2, phase, h;
    reg     found;
    integer steps;
    begin
      divider_generation++;
      if (!ring_running()) return;
      divider_target(target);
      if (action == NONE) return;
      next_action = action;

      next_lazy = !smooth(t_state) && ring_frequency(v2, t_state) > 0.0 &&
                  (target - theta) / ring_frequency(v2, t_state) > 2.0 * LAZY;
      if (next_lazy) begin
        divider_tick <= #(LAZY * 1e12) divider_generation;
      end else begin
        t = t_state;  x1 = v1;  x2 = v2;  phase = theta;
        found = phase >= target;
        steps = 0;
        while (!found && steps < 4) begin
          if (smooth(t)) newton_toward(target, t, x1, x2, phase, found);
          if (!found) begin
            trapezoid_toward(target, t, x1, x2, phase, found);
            steps++;
          end
        end
        next_reached = found;
        next_t = t;  next_v1 = x1;  next_v2 = x2;  next_theta = phase;
        h = (next_t - $realtime * 1e-12) * 1e12;
        divider_tick <= #(h > 0.0 ? h : 0.0) divider_generation;
      end
    end
  endtask

  always @(divider_tick) begin
    if (loaded && divider_tick == divider_generation) begin
      if (next_lazy) begin
        sync;
      end else begin
        t_state = next_t;  v1 = next_v1;  v2 = next_v2;  theta = next_theta;
        vctl  = v2;
        f_vco = ring_frequency(v2, t_state);
        check_vctl;
        if (next_reached) begin
          action = next_action;
          divider_act;
        end
      end
      predict;
    end
  end

  // ---- detector ------------------------------------------------------------

  reg boost_fell = 1'b0;

  // first pump pulse after boost fell, and the chain's charge at zero offset
  // in every pulse
  task automatic pulse_start;
    begin
      if (boost_fell && pump_ready && !up && !dn) begin
        v2 = v2 + q_boost_next / c2;
        boost_fell = 1'b0;
      end
      if (pump_ready && bias_q === 1'b1 && !up && !dn)
        v2 = v2 + zero_offset_excess(v2) / c2;
    end
  endtask

  task automatic pfd_update;
    begin
      if (up && dn) begin
        reset_token++;
        reset_tick <= #(t_reset * 1e12) reset_token;
      end
    end
  endtask

  always @(reset_tick) begin
    if (loaded && reset_tick == reset_token && (up || dn)) begin
      sync;
      up = 1'b0;
      dn = 1'b0;
      predict;
    end
  end

  always @(posedge ref_clk) begin
    if (loaded) begin
      ref_before = ref_last;
      ref_last   = $realtime * 1e-12;
      ref_count++;
      sync;
      pair_ref;
      if (en_pfd === 1'b1 && !up) begin
        pulse_start;
        up = 1'b1;
        pfd_update;
        predict;
      end
    end
  end

  always @(posedge fdiv) begin
    if (loaded) begin
      sync;
      pair_fdiv;
      if (en_pfd === 1'b1 && !dn) begin
        pulse_start;
        dn = 1'b1;
        pfd_update;
        predict;
      end
    end
  end

  always @(en_pfd) begin
    if (loaded && en_pfd !== 1'b1) begin
      sync;
      reset_token++;
      up = 1'b0;
      dn = 1'b0;
      predict;
    end
  end

  // Each fdiv edge is paired with its nearest ref edge. An edge more than
  // half a period after the last ref edge waits for the next one, and one
  // further than half a period from both has no pair. Pairs should take
  // consecutive ref edges; any other step is a cycle slip.
  task automatic pair(input real error, input real ref_time, input integer index);
    begin
      if (pair_last >= 0 && index != pair_last + 1) begin
        slips_total++;
        if (lock_seen) begin
          slips++;
          fail($sformatf("cycle slip after lock (ref edges %0d then %0d)", pair_last, index));
        end
      end
      pair_last     = index;
      last_error    = error;
      last_ref_time = ref_time;
      cycles++;
    end
  endtask

  function real ref_period;
    return ref_before >= 0.0 ? ref_last - ref_before : 1.0 / f_ref;
  endfunction

  task automatic pair_fdiv;
    real now;
    begin
      now = $realtime * 1e-12;
      if (ref_last >= 0.0 && now - ref_last <= ref_period() / 2.0) begin
        fdiv_waiting = -1.0;
        pair(now - ref_last, ref_last, ref_count);
      end else begin
        fdiv_waiting = now;
      end
    end
  endtask

  task automatic pair_ref;
    begin
      if (fdiv_waiting >= 0.0 && ref_last - fdiv_waiting <= ref_period() / 2.0)
        pair(fdiv_waiting - ref_last, ref_last, ref_count);
      fdiv_waiting = -1.0;
    end
  endtask

  // ---- pump, controls and ring enable --------------------------------------

  always @(posedge en_cp) begin
    if (loaded) begin
      pump_token++;
      if ($realtime == 0) begin
        sync;
        pump_ready = 1'b1;
        predict;
      end else begin
        pump_tick <= #(t_cp_on * 1e12) pump_token;
      end
    end
  end

  always @(pump_tick) begin
    if (loaded && pump_tick == pump_token && en_cp === 1'b1) begin
      sync;
      pump_ready = 1'b1;
      predict;
    end
  end

  always @(en_cp) begin
    if (loaded && en_cp !== 1'b1) pump_token++;
    if (loaded && en_cp !== 1'b1 && pump_ready) begin
      sync;
      pump_ready = 1'b0;
      preset_since = t_state;
      predict;
    end
  end

  always @(band or icp or boost or preset or en_bias or p or s) begin
    if (loaded) begin
      sync;
      if (preset !== preset_q) preset_since = t_state;
      if (boost !== boost_q && pump_ready && (up || dn))
        fail("boost changed while the pump was driving");

      // The pump's boost branches and dummy buffer settle after boost falls.
      // Their excess charge reaches vctl in two parts, at the edge and with
      // the next pump pulse (table_boost_off measures both).
      if (boost_q === 1'b1 && boost === 1'b0 && en_cp === 1'b1) begin
        v2 = v2 + q_boost_fall / c2;
        boost_fell = 1'b1;
      end
      if (boost === 1'b1) boost_fell = 1'b0;
      band_q   = band;
      icp_q    = icp;
      boost_q  = boost;
      preset_q = preset;
      bias_q   = en_bias;
      predict;
    end
  end

  always @(en_vco) begin
    if (loaded && en_vco !== vco_q) begin
      sync;
      vco_q = en_vco;
      if (vco_q === 1'b1) t_vco_on = $realtime == 0 ? -1.0 : t_state;
      predict;
    end
  end

  // ---- assertions ----------------------------------------------------------

  task automatic fail(input string message);
    begin
      assert_failures++;
      $display("ASSERTION %0.3f ns: %s", $realtime * 1e-3, message);
    end
  endtask

  // vctl inside the rails always, and inside 0.35 to 0.65 VDD once a preset
  // has settled with the pump off
  task automatic check_vctl;
    reg bad;
    begin
      bad = v2 < 0.0 || v2 > vdd;
      if (bad && !rail_bad)
        fail($sformatf("vctl %0.4f V outside 0 to %0.2f V", v2, vdd));
      rail_bad = bad;

      bad = !pump_ready && !(preset_q === 2'b00 || $isunknown(preset_q)) &&
            t_state - preset_since >= 5.0 * tau_preset &&
            (v2 < 0.35 * vdd || v2 > 0.65 * vdd);
      if (bad && !window_bad)
        fail($sformatf("vctl %0.4f V outside 0.35 to 0.65 VDD with preset %b applied", v2, preset_q));
      window_bad = bad;
    end
  endtask

  // ---- start ---------------------------------------------------------------

  initial begin : start
    string path, text;
    real   v0, gr, gp, trace, det;
    // the parameter names the file when given, so instances can differ
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "pll_model: no parameter file (PARAMS or +params=FILE)");
    load(path);

    // slowest pole of the preset network at the normal R
    gr    = 1.0 / r;
    gp    = 1.0 / preset_r;
    trace = -(gr + gp) / c2 - (gr + gp) / c1;
    det   = (gr + gp) * (gr + gp) / (c1 * c2) - gr * gr / (c1 * c2);
    tau_preset = -1.0 / (trace / 2.0 + $sqrt(trace * trace / 4.0 - det));

    v0 = preset_v[2];
    if ($value$plusargs("vctl0=%s", text)) begin
      if (!is_number(text)) $fatal(1, "pll_model: +vctl0=%s is not a number", text);
      v0 = text.atoreal();
      if (v0 < 0.0 || v0 > vdd) $fatal(1, "pll_model: +vctl0=%0.4f outside 0 to %0.2f V", v0, vdd);
    end
    if ($value$plusargs("ring_scale=%s", text)) begin
      if (!is_number(text) || text.atoreal() <= 0.0)
        $fatal(1, "pll_model: +ring_scale=%s is not a positive number", text);
      ring_scale = text.atoreal();
    end

    t_state = $realtime * 1e-12;
    v1 = v0;
    v2 = v0;
    vctl = v0;
    theta = 0.0;
    fdiv = 1'b0;

    // a ring or pump enabled from time zero is taken as settled
    band_q   = band;
    icp_q    = icp;
    boost_q  = boost;
    preset_q = preset;
    bias_q   = en_bias;
    vco_q    = en_vco;
    t_vco_on = -1.0;
    pump_ready = en_cp === 1'b1;
    preset_since = t_state;
    loaded = 1'b1;
    predict;
  end

endmodule
