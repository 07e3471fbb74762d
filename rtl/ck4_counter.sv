// Counts ck4 edges over a window of reference cycles and hands the count to the reference domain.
module ck4_counter #(
  parameter int WIDTH = 11
) (
  input  logic             ref_clk,
  input  logic             rst_n,       // synchronised to ref_clk
  input  logic             rst_async_n, // raw, released here on ck4
  input  logic             ck4,
  input  logic             start,       // one cycle, ignored while busy
  input  logic             long_window, // 64 cycles, else 32
  output logic             ready,       // idle, a start is taken
  output logic             done,        // one cycle, count valid from here
  output logic [WIDTH-1:0] count
);

  localparam int LOW         = 4;
  localparam int MIDDLE      = 4;
  localparam int TOP         = WIDTH - LOW - MIDDLE;
  localparam int DRAIN_LIMIT = 15;

  // CK4 DOMAIN
  logic              ck4_rst_n;
  logic              run;
  logic              run_meta, run_sync, run_last;
  logic [LOW-1:0]    low;
  logic [MIDDLE-1:0] middle;
  logic [TOP-1:0]    top;
  logic              low_carry, middle_carry;

  reset_sync ck4_reset (.clk(ck4), .rst_n(rst_async_n), .rst_sync_n(ck4_rst_n));

  always_ff @(posedge ck4 or negedge ck4_rst_n)
    if (!ck4_rst_n) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
      run_last <= 1'b0;
    end else begin
      run_meta <= run;
      run_sync <= run_meta;
      run_last <= run_sync;
    end

  // The carries into the middle and top parts are registered, so no incrementer is longer than
  // four bits at the highest ck4. The top part lands two edges after the last count, one edge after
  // the echo falls, and the reference domain takes the count two of its cycles after that.
  always_ff @(posedge ck4 or negedge ck4_rst_n)
    if (!ck4_rst_n) begin
      low          <= '0;
      middle       <= '0;
      top          <= '0;
      low_carry    <= 1'b0;
      middle_carry <= 1'b0;
    end else if (run_sync && !run_last) begin
      low          <= LOW'(1);
      middle       <= '0;
      top          <= '0;
      low_carry    <= 1'b0;
      middle_carry <= 1'b0;
    end else begin
      if (run_sync)
        low <= low + 1'b1;
      low_carry    <= run_sync && (&low);
      middle       <= middle + low_carry;
      middle_carry <= low_carry && (&middle);
      top          <= top + middle_carry;
    end

  // REFERENCE DOMAIN
  typedef enum logic [1:0] {IDLE, COUNT, DRAIN} phase_t;

  phase_t     phase;
  logic [5:0] timer;
  logic       echo_meta, echo_sync;
  logic       seen;
  logic       stale; // echo still high from a window that ck4 stopped in

  assign ready = phase == IDLE;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      echo_meta <= 1'b0;
      echo_sync <= 1'b0;
    end else begin
      echo_meta <= run_last;
      echo_sync <= echo_meta;
    end

  // Count held at zero when ck4 never answered, because the counter then still holds an old window.
  // A ck4 that stops inside a window leaves the echo high, so the drain gives up after its limit
  // with the count so far, and later windows read zero until the echo has fallen.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      run   <= 1'b0;
      timer <= '0;
      seen  <= 1'b0;
      stale <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase <= COUNT;
            run   <= 1'b1;
            timer <= long_window ? 6'd63 : 6'd31;
            seen  <= 1'b0;
            stale <= echo_sync;
          end
        COUNT: begin
          if (echo_sync && !stale)
            seen <= 1'b1;
          if (timer == 0) begin
            phase <= DRAIN;
            run   <= 1'b0;
            timer <= 6'(DRAIN_LIMIT);
          end else
            timer <= timer - 1'b1;
        end
        DRAIN:
          if (!echo_sync || timer == 0) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= (seen || (echo_sync && !stale)) ? {top, middle, low} : '0;
          end else
            timer <= timer - 1'b1;
        default:
          phase <= IDLE;
      endcase
    end

endmodule
