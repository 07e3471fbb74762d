// Pump code moved by a quarter of the fixed-share DAC's change since loop closure, one unit a cycle.
module code_follow (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       capture,  // loop closure, takes code and fs as the reference
  input  logic       start,    // one cycle after an fs step
  input  logic [3:0] code_in,
  input  logic [6:0] fs,
  output logic       done,
  output logic [3:0] code
);

  localparam int BASE_UNITS = 8;
  localparam int BITS       = 16; // 24 units at the largest D(fs_ref) fit

  // DAC units, c + 1 up to code 64 and two a code above it
  function automatic logic [7:0] dac_units(input logic [6:0] c);
    return c <= 7'd64 ? 8'(c) + 8'd1 : {c, 1'b0} - 8'd63;
  endfunction

  // Units are u (3 D(fs_ref) + D(fs)) / (4 D(fs_ref)) rounded half up, with u = 8 + code at
  // closure. fs follows the bias's temperature drift, but Kvco falls as the ring heats and Icp
  // rises, so the loop gain moves only about a quarter as much as the DAC's units.
  // Each cycle compares the numerator with the next whole number of units above the base.
  logic            running;
  logic [4:0]      units_ref;
  logic [7:0]      dac_ref;
  logic [3:0]      above_base;
  logic [BITS-1:0] numerator, threshold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running    <= 1'b0;
      units_ref  <= 5'(BASE_UNITS);
      dac_ref    <= 8'd65;
      above_base <= '0;
      numerator  <= '0;
      threshold  <= '0;
      done       <= 1'b0;
      code       <= '0;
    end else begin
      done <= 1'b0;
      if (capture) begin
        running   <= 1'b0;
        units_ref <= 5'(BASE_UNITS) + 5'(code_in);
        dac_ref   <= dac_units(fs);
      end else if (start) begin
        running    <= 1'b1;
        above_base <= '0;
        numerator  <= ((BITS'(units_ref) * (BITS'(dac_ref) * BITS'(3) + BITS'(dac_units(fs)))) << 1)
                    + (BITS'(dac_ref) << 2);
        threshold  <= BITS'(dac_ref) * BITS'(8 * (BASE_UNITS + 1));
      end else if (running) begin
        if (numerator < threshold || above_base == 4'hF) begin
          running <= 1'b0;
          done    <= 1'b1;
          code    <= above_base;
        end else begin
          threshold  <= threshold + (BITS'(dac_ref) << 3);
          above_base <= above_base + 1'b1;
        end
      end
    end

endmodule
