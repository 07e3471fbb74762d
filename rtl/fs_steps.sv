// Counts the fs steps of 1.196 % that carry one count up to another, one step a cycle.
module fs_steps #(
  parameter int WIDTH = 11
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] from_count,
  input  logic [WIDTH-1:0] to_count,
  input  logic [6:0]       limit,
  output logic             done,
  output logic [6:0]       steps
);

  localparam int FRACTION    = 8;
  localparam int VALUE_BITS  = WIDTH + FRACTION + 1;
  localparam int STEP_FACTOR = 49; // 49 / 4096 of the value a step

  logic                  running;
  logic [6:0]            most;
  logic [VALUE_BITS-1:0] value, goal;
  logic [VALUE_BITS+5:0] product;

  assign product = (VALUE_BITS + 6)'(value) * (VALUE_BITS + 6)'(STEP_FACTOR);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      most    <= '0;
      value   <= '0;
      goal    <= '0;
      done    <= 1'b0;
      steps   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running <= 1'b1;
        most    <= limit;
        value   <= VALUE_BITS'(from_count) << FRACTION;
        goal    <= VALUE_BITS'(to_count) << FRACTION;
        steps   <= '0;
      end else if (running) begin
        if (value >= goal || steps == most) begin
          running <= 1'b0;
          done    <= 1'b1;
        end else begin
          value <= value + VALUE_BITS'(product >> 12);
          steps <= steps + 1'b1;
        end
      end
    end

endmodule
