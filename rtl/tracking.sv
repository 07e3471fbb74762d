// Steps fs by one from vcmp samples taken while the loop is closed, to hold lock over drift.
module tracking (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,   // loop closure
  input  logic       stop,    // a calibration starts
  input  logic       above,   // vz above tap 4, ring too slow
  input  logic       below,   // vz below tap 2, ring too fast
  input  logic [6:0] fs,
  output logic       running,
  output logic       up,      // one cycle, fs steps at this edge
  output logic       down,
  output logic       limit    // an end of fs was wanted, tracking stopped
);

  localparam logic [6:0] FS_TOP = 7'd127;

  // Samples come every 256 cycles from closure, so 98 samples are the first count of them that
  // spans at least 25,000 cycles.
  localparam logic [6:0] SPACING_SAMPLES = 7'd98;

  logic [7:0] sample_timer;
  logic [6:0] samples;      // earlier samples since closure or the last step
  logic       was_above, was_below;
  logic       sample, spaced, want_up, want_down;

  assign sample    = running && !limit && sample_timer == 0;
  assign spaced    = samples >= SPACING_SAMPLES - 1'b1;
  assign want_up   = above && was_above;
  assign want_down = below && was_below && !want_up;
  assign up        = sample && spaced && want_up && fs != FS_TOP;
  assign down      = sample && spaced && want_down && fs != 0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running      <= 1'b0;
      limit        <= 1'b0;
      sample_timer <= '0;
      samples      <= '0;
      was_above    <= 1'b0;
      was_below    <= 1'b0;
    end else if (stop) begin
      running <= 1'b0;
      limit   <= 1'b0;
    end else if (start) begin
      running      <= 1'b1;
      limit        <= 1'b0;
      sample_timer <= 8'd255;
      samples      <= '0;
      was_above    <= 1'b0;
      was_below    <= 1'b0;
    end else if (running) begin
      sample_timer <= sample_timer - 1'b1;
      if (sample) begin
        was_above <= above;
        was_below <= below;
        if (up || down)
          samples <= '0;
        else if (samples != '1)
          samples <= samples + 1'b1;
        if (spaced && (want_up || want_down) && !up && !down)
          limit <= 1'b1;
      end
    end

endmodule
