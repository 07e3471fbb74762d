// Exhaustive check of the followed pump code against the code rule, at every code, fs_ref and fs.
`timescale 1ns / 1ps

module follow_tb;

  localparam int BASE_UNITS    = 8;
  localparam int CODES         = 16;
  localparam int FS_CODES      = 128;
  localparam int ANSWER_CYCLES = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       capture = 1'b0, start = 1'b0;
  logic [3:0] code_in = '0;
  logic [6:0] fs = '0;
  logic       done;
  logic [3:0] code;

  code_follow dut (.*);

  always #2 clk = ~clk;

  function automatic int units_of(input int c);
    return c <= 64 ? c + 1 : 2 * c - 63;
  endfunction

  function automatic int rule(input int code_ref, input int fs_ref, input int fs_now);
    int reference, units;
    reference = units_of(fs_ref);
    units = (2 * (BASE_UNITS + code_ref) * (3 * reference + units_of(fs_now)) + 4 * reference)
            / (8 * reference);
    units = units - BASE_UNITS;
    return units < 0 ? 0 : units > CODES - 1 ? CODES - 1 : units;
  endfunction

  int checked = 0, mismatches = 0, unanswered = 0;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    for (int code_ref = 0; code_ref < CODES; code_ref++)
      for (int fs_ref = 0; fs_ref < FS_CODES; fs_ref++)
        for (int fs_now = 0; fs_now < FS_CODES; fs_now++) begin
          int cycles;

          // Closure, then one step to fs_now
          @(negedge clk);
          code_in = 4'(code_ref);
          fs      = 7'(fs_ref);
          capture = 1'b1;
          @(negedge clk);
          capture = 1'b0;
          fs      = 7'(fs_now);
          start   = 1'b1;
          @(negedge clk);
          start = 1'b0;

          for (cycles = 0; cycles < ANSWER_CYCLES && !done; cycles++)
            @(negedge clk);
          checked++;
          if (!done) begin
            unanswered++;
            mismatches++;
          end else if (int'(code) != rule(code_ref, fs_ref, fs_now)) begin
            if (mismatches < 10)
              $display("mismatch code %0d fs_ref %0d fs %0d: %0d, the rule gives %0d",
                       code_ref, fs_ref, fs_now, code, rule(code_ref, fs_ref, fs_now));
            mismatches++;
          end
        end

    $display("follow_checked = %0d", checked);
    $display("follow_unanswered = %0d", unanswered);
    $display("follow_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
