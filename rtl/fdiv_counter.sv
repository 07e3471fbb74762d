// Gray count of fdiv edges, sampled at the reference falling edge and returned in binary.
module fdiv_counter #(
  parameter int WIDTH = 8
) (
  input  logic             ref_clk,
  input  logic             rst_n,       // synchronised to ref_clk
  input  logic             rst_async_n, // raw, released here on fdiv
  input  logic             fdiv,
  output logic [WIDTH-1:0] count        // reference domain
);

  // FDIV DOMAIN
  logic             fdiv_rst_n;
  logic [WIDTH-1:0] binary, binary_next;
  logic [WIDTH-1:0] gray;

  reset_sync fdiv_reset (.clk(fdiv), .rst_n(rst_async_n), .rst_sync_n(fdiv_rst_n));

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SAMPLES AT THE FALLING EDGE
  // In lock fdiv rises next to the reference rising edge, so the falling edge samples a settled
  // count. Out of lock a sample may catch one Gray bit in flight and read one count off.
  logic [WIDTH-1:0] gray_meta, gray_sync;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // GRAY TO BINARY
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      for (int i = 0; i < WIDTH; i++)
        count[i] <= ^(gray_sync >> i);

endmodule
