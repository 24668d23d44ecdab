// Frame sequencer: reset, servo wait and measurement windows for nine frequencies.
module sequencer
  import sequencer_pkg::*;
(
  input  logic       clk,
  input  logic       reset_n,
  output logic       rst,
  output logic [3:0] freq,
  output logic       hold,
  output logic       slow,
  output logic [4:0] window
);

  localparam int PRESCALE_BITS = $clog2(WINDOW_CYCLES);
  localparam int COUNT_BITS = $clog2(FIRST_RESET_TICKS);

  logic [SYNC_STAGES-1:0]   sync;
  logic                     run_n;
  logic [PRESCALE_BITS-1:0] prescale;
  logic                     tick;
  logic [COUNT_BITS-1:0]    count;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      sync <= '0;
    else
      sync <= {sync[SYNC_STAGES-2:0], 1'b1};

  assign run_n = sync[SYNC_STAGES-1];

  // 100 US TICK
  // The prescaler starts SYNC_STAGES - 1 counts ahead, so the first reset lasts exactly
  // FIRST_RESET_CYCLES from the first clock edge that sees reset_n high, synchroniser included.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n)
      prescale <= PRESCALE_BITS'(SYNC_STAGES - 1);
    else if (tick)
      prescale <= '0;
    else
      prescale <= prescale + 1'b1;

  assign tick = prescale == PRESCALE_BITS'(WINDOW_CYCLES - 1);

  // SLOT STATE
  // rst, slow and hold are the state: reset (1, 0, 0), wait at full servo gain (0, 0, 0), wait at
  // low gain (0, 1, 0) and windows (0, 1, 1). slow rises when SLOW_TICKS of the wait are left.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      rst <= 1'b1;
      slow <= 1'b0;
      hold <= 1'b0;
      freq <= '0;
      window <= '0;
      count <= COUNT_BITS'(FIRST_RESET_TICKS - 1);
    end else if (tick) begin
      if (hold) begin
        window <= window + 1'b1;
        if (window == 5'(WINDOWS - 1)) begin
          rst <= 1'b1;
          slow <= 1'b0;
          hold <= 1'b0;
          freq <= freq == 4'(FREQUENCIES - 1) ? '0 : freq + 1'b1;
          count <= COUNT_BITS'(RESET_TICKS - 1);
        end
      end else if (count != '0) begin
        count <= count - 1'b1;
        if (!rst && count == COUNT_BITS'(SLOW_TICKS))
          slow <= 1'b1;
      end else if (rst) begin
        rst <= 1'b0;
        count <= COUNT_BITS'(WAIT_TICKS - 1);
      end else begin
        hold <= 1'b1;
      end
    end

endmodule
