// Reset test: no output of ctrl may be unknown at any sample once reset has been asserted.
`timescale 1ps / 1ps

module reset_tb;

  localparam int  LOCK_LIMIT = 4000;   // cycles from a write or a release to lock
  localparam real TARGET_HZ  = 6.0e9;  // band 8 at the centre tap with fs at 64
  localparam real BAND_STEP  = 1.06;
  localparam real TAP_STEP   = 0.03;   // of frequency, one tap
  localparam real FS_STEP    = 1.012;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ck4 = 1'b0;
  logic       fdiv;
  logic       running = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       write = 1'b0;
  logic [7:0] rdata;
  logic       en_bias, en_cp, en_vco, en_pre, fast;
  logic [2:0] sel;
  logic [3:0] band, code;
  logic [6:0] fs;
  logic       above = 1'b0, below = 1'b0, outside = 1'b0;
  logic       m3, m2;
  logic [1:0] div;
  logic       pfd_rst, gate, locked, cal_fail;

  ctrl dut (.*);

  // PLANT
  // The ring follows band, tap and fs, and ck4 runs at a quarter of it. Once the loop is closed
  // the divider runs locked, one fdiv rise 100 ps after each reference edge, with vz at the centre.
  real  ring_hz;
  logic closed, fdiv_free = 1'b0, fdiv_locked = 1'b0;

  always_comb begin
    ring_hz = TARGET_HZ * BAND_STEP ** ($itor(band) - 8.0) * FS_STEP ** ($itor(fs) - 64.0);
    ring_hz = ring_hz * (1.0 + TAP_STEP * ($itor(sel) - 3.0));
  end

  assign closed = en_cp && !pfd_rst;
  assign fdiv   = closed ? fdiv_locked : fdiv_free;

  always #2000 if (running) ref_clk = ~ref_clk;

  always begin
    if (running && en_bias === 1'b1 && en_vco === 1'b1) begin
      #(2.0e12 / ring_hz) ck4 = ~ck4;
    end else
      #100;
  end

  always begin
    if (running && en_bias === 1'b1 && en_vco === 1'b1) begin
      #(8.0e12 / ring_hz) fdiv_free = ~fdiv_free;
    end else
      #100;
  end

  always @(posedge ref_clk)
    if (closed) begin
      fdiv_locked <= #100 1'b1;
      fdiv_locked <= #2100 1'b0;
    end

  // CHECKS
  logic [16:0] unknown = '0;
  int          checks = 0;
  int          locks = 0;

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

  // Every sample reads the next register, so that every rdata path is checked
  always @(negedge ref_clk) begin
    check($sformatf("at %0t", $time));
    if (!write)
      addr <= addr + 1'b1;
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    addr  <= address;
    wdata <= data;
    write <= 1'b1;
    @(negedge ref_clk);
    write <= 1'b0;
  endtask

  task automatic wait_lock(input string what);
    int cycle;
    for (cycle = 0; cycle < LOCK_LIMIT && locked !== 1'b1; cycle++)
      @(negedge ref_clk);
    if (locked === 1'b1)
      locks++;
    else
      $display("no lock %s", what);
    repeat (200) @(negedge ref_clk);
  endtask

  task automatic release_reset;
    repeat (8) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (20) @(negedge ref_clk);
    write_register(3'd0, 8'd24);
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #1 check("1 ps after reset, no clock");
    running = 1'b1;
    release_reset();
    wait_lock("after the first release");

    // Modulus outside the band's reach, then a forced band and code with a start
    write_register(3'd0, 8'd25);
    wait_lock("after a modulus write");
    write_register(3'd1, 8'b110);
    write_register(3'd2, 8'd8);
    write_register(3'd3, 8'd4);
    repeat (100) @(negedge ref_clk);
    write_register(3'd1, 8'b111);
    wait_lock("after a forced start");

    // Reset while locked, off the reference edges
    @(negedge ref_clk);
    #777 rst_n = 1'b0;
    #1 check("1 ps after reset while locked");
    release_reset();
    wait_lock("after reset while locked");

    $display("checks = %0d", checks);
    $display("reset_locks = %0d", locks);
    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
