// ---------------------------------------------------------------------------
// reset_tb.sv: unknown outputs of pll_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

  localparam int PERIOD = 20000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       stby = 1'b0;
  logic       fdiv = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;

  logic [7:0] reg_rdata;
  logic [4:0] band, icp;
  logic       boost;
  logic [1:0] preset;
  logic [3:0] p;
  logic [1:0] s;
  logic       en_bias, en_vco, en_pfd, en_cp, rst_div, lock, lol, cal_fail;

  pll_ctrl dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // ---- unknown bits of every output ------------------------------------------

  function automatic int unknown_bits(input logic [26:0] value);
    int total = 0;
    for (int index = 0; index < 27; index++)
      if (value[index] === 1'bx || value[index] === 1'bz) total++;
    return total;
  endfunction

  function automatic int unknown_read(input logic [7:0] value);
    int total = 0;
    for (int index = 0; index < 8; index++)
      if (value[index] === 1'bx || value[index] === 1'bz) total++;
    return total;
  endfunction

  int reset_x = 0;

  task automatic check(input string phase);
    int found;
    found = unknown_bits({band, icp, boost, preset, p, s, en_bias, en_vco, en_pfd, en_cp,
                          rst_div, lock, lol, cal_fail});
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      found += unknown_read(reg_rdata);
    end
    reg_addr = 4'h0;
    if (found != 0) $display("unknown output bits %0d %s", found, phase);
    reset_x += found;
  endtask

  // ---- sequence ----------------------------------------------------------------

  initial begin
    if (unknown_bits({26'b0, 1'bx}) != 1 || unknown_bits({27{1'bz}}) != 27
        || unknown_read(8'b1x0z_0110) != 2 || unknown_read(8'hA5) != 0)
      $fatal(1, "reset_tb: the unknown-bit count fails its own known answers");

    #(3 * PERIOD + PERIOD / 4);
    check("in reset");
    rst_n = 1'b1;
    #(4 * PERIOD);
    check("four cycles after release");
    #(40 * PERIOD);
    check("forty cycles after release");
    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule
