// Reset test: every output of ctrl must be known once reset is asserted, with no clock edge needed.
`timescale 1ps / 1ps

module reset_tb;

  localparam int CYCLES = 2600; // through start-up into calibration

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ck4 = 1'b0;
  logic       fdiv = 1'b0;
  logic       running = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = 8'd24;
  logic       write = 1'b0;
  logic [7:0] rdata;
  logic       en_bias, en_cp, en_vco, en_pre, fast;
  logic [2:0] sel;
  logic [3:0] band, code;
  logic [5:0] fs;
  logic       above = 1'b0, below = 1'b0, outside = 1'b1;
  logic       m3, m2;
  logic [1:0] div;
  logic       pfd_rst, gate, locked, cal_fail;

  ctrl dut (.*);

  // CLOCKS
  // ck4 and fdiv run at rates unrelated to the reference so every crossing is exercised.
  always #2000 if (running) ref_clk = ~ref_clk;
  always #457  if (running) ck4 = ~ck4;
  always #1931 if (running) fdiv = ~fdiv;

  // CHECKS
  logic [16:0] unknown = '0;
  int          checks = 0;

  task automatic check(input string when);
    logic [16:0] now;
    now = {$isunknown(rdata), $isunknown(en_bias), $isunknown(en_cp), $isunknown(en_vco),
           $isunknown(en_pre), $isunknown(fast), $isunknown(sel), $isunknown(band),
           $isunknown(code), $isunknown(fs), $isunknown(m3), $isunknown(m2), $isunknown(div),
           $isunknown(pfd_rst), $isunknown(gate), $isunknown(locked), $isunknown(cal_fail)};
    if (now & ~unknown)
      $display("unknown outputs %b %s", now, when);
    unknown = unknown | now;
    checks++;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #1 check("1 ps after reset, no clock");

    running = 1'b1;
    repeat (8) @(negedge ref_clk) check("in reset");
    rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge ref_clk);
      addr  = 3'(cycle % 8);
      write = cycle == 20;
      check($sformatf("in cycle %0d after release", cycle));
    end

    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
