// ---------------------------------------------------------------------------
// fdiv_counter.sv: fdiv edge count, read in the ref domain
// ---------------------------------------------------------------------------

module fdiv_counter #(
  parameter int WIDTH = 12
) (
  input  logic             fdiv,
  input  logic             fdiv_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  // ---- fdiv domain ----------------------------------------------------------

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;

  // The gray copy is a register of its own, so only one bit moves at each
  // fdiv edge and the ref side never samples a combinational glitch.
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // ---- synchroniser ---------------------------------------------------------

  // Sampled on the falling ref edge. In lock every fdiv edge sits on a rising
  // ref edge, so sampling half a period away keeps each window's count exact.
  // The second stage takes the rising edge, which leaves the first stage half
  // a period to settle and gives the Gray decode and the window arithmetic a
  // whole period, with the count reaching the rising-edge registers in the
  // same cycle as from two falling-edge stages.
  logic [WIDTH-1:0] sync_first;
  logic [WIDTH-1:0] sync_second;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) sync_first <= '0;
    else            sync_first <= gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) sync_second <= '0;
    else            sync_second <= sync_first;

  // ---- gray to binary -------------------------------------------------------

  assign count[WIDTH-1] = sync_second[WIDTH-1];

  for (genvar bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin : gray_decode
    assign count[bit_index] = count[bit_index+1] ^ sync_second[bit_index];
  end

endmodule
