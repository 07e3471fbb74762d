// Test harness that plays the model's ck4 and fdiv edges into the control logic.
`timescale 1ps / 1ps

module tb_ctrl;

  localparam int EDGES = 32;
  localparam int TIME_BITS = 14;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ck4 = 1'b0;
  logic       fdiv = 1'b0;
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

  // EDGES OF ONE REFERENCE PERIOD
  // Written after each rising reference edge, times in ps from that edge.
  logic [EDGES*TIME_BITS-1:0] ck4_rise = '0, ck4_fall = '0;
  logic [EDGES*TIME_BITS-1:0] fdiv_rise = '0, fdiv_fall = '0;
  logic [7:0]                 ck4_rises = '0, ck4_falls = '0, fdiv_rises = '0, fdiv_falls = '0;
  logic                       load = 1'b0;
  logic                       steady = 1'b0;

  always #2000 ref_clk = ~ref_clk;

  always @(load) begin
    for (int i = 0; i < ck4_rises; i++)
      ck4 <= #(ck4_rise[i*TIME_BITS +: TIME_BITS]) 1'b1;
    for (int i = 0; i < ck4_falls; i++)
      ck4 <= #(ck4_fall[i*TIME_BITS +: TIME_BITS]) 1'b0;
    for (int i = 0; i < fdiv_rises; i++)
      fdiv <= #(fdiv_rise[i*TIME_BITS +: TIME_BITS]) 1'b1;
    for (int i = 0; i < fdiv_falls; i++)
      fdiv <= #(fdiv_fall[i*TIME_BITS +: TIME_BITS]) 1'b0;
  end

  // STEADY PLANT
  // A locked divider played without Python, so that long locked stretches run at Icarus speed.
  always @(posedge ref_clk)
    if (steady) begin
      fdiv <= #100 1'b1;
      fdiv <= #2100 1'b0;
    end

  ctrl dut (.*);

endmodule
