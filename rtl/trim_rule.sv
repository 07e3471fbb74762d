// Pump code from the two trim counts, one unit of the code a cycle.
module trim_rule #(
  parameter int WIDTH    = 11,
  parameter int CONSTANT = 371 // pump units at a count difference of n / 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] count_low,
  input  logic [WIDTH-1:0] count_high,
  input  logic [4:0]       n,
  output logic             done,
  output logic [3:0]       code,
  output logic             saturated
);

  localparam int BASE_UNITS = 8;
  localparam int ACC_BITS   = WIDTH + 11;

  // Units are (2 n CONSTANT + 16 d) / (32 d) rounded down, with d the count difference.
  // Each cycle compares the numerator with 32 d times the next whole number of units.
  logic                  running;
  logic [4:0]            units_above_base;
  logic [ACC_BITS-1:0]   numerator, threshold, step;
  logic signed [WIDTH:0] difference;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running          <= 1'b0;
      units_above_base <= '0;
      numerator        <= '0;
      threshold        <= '0;
      step             <= '0;
      done             <= 1'b0;
      code             <= '0;
      saturated        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (difference <= 0) begin
          done      <= 1'b1;
          code      <= 4'hF;
          saturated <= 1'b1;
        end else begin
          running          <= 1'b1;
          units_above_base <= '0;
          numerator        <= ACC_BITS'(2 * CONSTANT) * ACC_BITS'(n) + (ACC_BITS'(difference) << 4);
          threshold        <= ACC_BITS'(difference) * ACC_BITS'(32 * BASE_UNITS);
          step             <= ACC_BITS'(difference) << 5;
        end
      end else if (running) begin
        if (numerator < threshold) begin
          running   <= 1'b0;
          done      <= 1'b1;
          code      <= units_above_base == 0 ? 4'd0 : 4'(units_above_base - 1'b1);
          saturated <= units_above_base == 0;
        end else if (units_above_base == 5'd16) begin
          running   <= 1'b0;
          done      <= 1'b1;
          code      <= 4'hF;
          saturated <= 1'b1;
        end else begin
          threshold        <= threshold + step;
          units_above_base <= units_above_base + 1'b1;
        end
      end
    end

endmodule
