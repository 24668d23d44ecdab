`timescale 1ns / 1ps

// Self-checking testbench of the frame sequencer, judged from its outputs alone.
module sequencer_tb;
  import sequencer_pkg::*;

  localparam longint unsigned HALF_PERIOD = 1_000_000_000 / CLOCK_HZ / 2;    // ns
  localparam longint unsigned PERIOD = 2 * HALF_PERIOD;
  localparam int unsigned REPORTED = 20;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       rst;
  logic [3:0] freq;
  logic       hold;
  logic       slow;
  logic [4:0] window;

  sequencer dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // FAILURES
  int unsigned failures = 0;

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL at %0d ns: %s", $time, message);
  endfunction

  // STATE OF THE CHECKS
  typedef enum logic [2:0] {NONE, RESET, SETTLE, SLOW, WINDOW} segment_t;

  logic            running = 1'b0;      // reset_n released and seen by a rising edge
  logic            first = 1'b1;        // the next reset is the long one
  logic            unknown = 1'b1;      // outputs are X from time 0 until the first edge
  longint unsigned unknown_since = 0;
  segment_t        segment = NONE;
  longint unsigned segment_start = 0;
  int unsigned     slot_freq = 0;
  int unsigned     slot_window = 0;
  longint unsigned cycles = 0;
  int unsigned     first_resets = 0;
  int unsigned     resets = 0;
  int unsigned     settles = 0;
  int unsigned     slows = 0;
  int unsigned     windows = 0;
  int unsigned     wraps = 0;

  // UNKNOWN OUTPUTS
  // Outputs are sampled 1 ns after every clock edge, from the first edge on. An output can
  // only turn unknown or known again through a change, so each unknown stretch is timed at
  // its ends and counts one failure for every sample that falls inside it.
  function automatic longint unsigned samples_before(input longint unsigned time_ns);
    return time_ns <= 1 ? 0 : (time_ns - 2) / HALF_PERIOD;
  endfunction

  function automatic void close_unknown(input longint unsigned now);
    longint unsigned count;

    count = samples_before(now) - samples_before(unknown_since);
    for (longint unsigned k = 0; k < count; k++)
      fail($sformatf("unknown output since %0d ns", unknown_since));
    unknown = 1'b0;
  endfunction

  // SEGMENTS
  // A segment is a run of cycles with the same rst, slow, hold and window. Its length in cycles
  // comes from the times of the output changes, which must fall on rising edges. The servo wait
  // is two segments, the first half at full gain (SETTLE) and the second with slow high (SLOW).
  function automatic segment_t kind_of(input logic rst_now, input logic slow_now, input logic hold_now);
    if (rst_now)
      return RESET;
    else if (hold_now)
      return WINDOW;
    else if (slow_now)
      return SLOW;
    else
      return SETTLE;
  endfunction

  function automatic void close_segment(input longint unsigned now, input segment_t next);
    longint unsigned length;
    longint unsigned hertz;

    if ((now - segment_start) % PERIOD != 0)
      fail($sformatf("output changed %0d ns after a rising edge", (now - segment_start) % PERIOD));
    length = (now - segment_start) / PERIOD;
    cycles += length;

    case (segment)
      RESET: begin
        if (first) begin
          if (length != FIRST_RESET_CYCLES)
            fail($sformatf("first reset lasted %0d cycles, expected %0d", length, FIRST_RESET_CYCLES));
          first_resets++;
        end else begin
          if (length != RESET_CYCLES)
            fail($sformatf("reset lasted %0d cycles, expected %0d", length, RESET_CYCLES));
          resets++;
        end
        first = 1'b0;
        if (next != SETTLE)
          fail($sformatf("reset followed by %s, expected the servo wait at full gain", next.name()));
      end

      SETTLE: begin
        if (length != WAIT_CYCLES / 2)
          fail($sformatf("servo wait at full gain lasted %0d cycles, expected %0d", length, WAIT_CYCLES / 2));
        settles++;
        if (next != SLOW)
          fail($sformatf("servo wait at full gain followed by %s, expected slow", next.name()));
      end

      SLOW: begin
        if (length != WAIT_CYCLES - WAIT_CYCLES / 2)
          fail($sformatf("servo wait with slow high lasted %0d cycles, expected %0d",
                         length, WAIT_CYCLES - WAIT_CYCLES / 2));
        slows++;
        if (next != WINDOW)
          fail($sformatf("servo wait with slow high followed by %s, expected a window", next.name()));
        else if (window != 0)
          fail($sformatf("first window has index %0d", window));
      end

      WINDOW: begin
        if (length != WINDOW_CYCLES)
          fail($sformatf("window %0d lasted %0d cycles, expected %0d", slot_window, length, WINDOW_CYCLES));
        hertz = longint'(frequency_10khz(slot_freq)) * FREQUENCY_UNIT_HZ;
        if (hertz == 0 || length * hertz % CLOCK_HZ != 0)
          fail($sformatf("window %0d of %0d cycles holds no whole number of periods at %0d Hz",
                         slot_window, length, hertz));
        windows++;
        if (next == WINDOW) begin
          if (window != slot_window + 1)
            fail($sformatf("window %0d followed by window %0d", slot_window, window));
        end else if (next == RESET) begin
          if (slot_window != WINDOWS - 1)
            fail($sformatf("slot ended after window %0d, expected %0d", slot_window, WINDOWS - 1));
        end else begin
          fail($sformatf("window %0d followed by %s", slot_window, next.name()));
        end
      end

      default: ;
    endcase
  endfunction

  function automatic void observe(input longint unsigned now);
    segment_t next;

    if (unknown)
      close_unknown(now);
    if ((^{rst, freq, slow, hold, window}) === 1'bx) begin
      unknown = 1'b1;
      unknown_since = now;
      return;
    end

    if (!running) begin
      if (rst !== 1'b1 || slow !== 1'b0 || hold !== 1'b0 || freq !== 4'd0 || window !== 5'd0)
        fail($sformatf("in reset rst=%b slow=%b hold=%b freq=%0d window=%0d", rst, slow, hold, freq, window));
      return;
    end

    next = kind_of(rst, slow, hold);
    if (rst && hold)
      fail("hold high while rst is high");
    if (rst && slow)
      fail("slow high while rst is high");
    if (hold && !slow)
      fail("slow low in a window");
    if (!hold && window != 0)
      fail($sformatf("window index %0d outside the windows", window));
    if (freq >= FREQUENCIES)
      fail($sformatf("index %0d out of the table", freq));

    if (next == segment && (next != WINDOW || window == slot_window)) begin
      if (freq != slot_freq)
        fail($sformatf("index changed from %0d to %0d inside a slot", slot_freq, freq));
      return;
    end

    close_segment(now, next);
    if (next == RESET) begin
      if (freq != (slot_freq + 1) % FREQUENCIES)
        fail($sformatf("index %0d followed by %0d", slot_freq, freq));
      if (freq == 0)
        wraps++;
    end else if (freq != slot_freq) begin
      fail($sformatf("index changed from %0d to %0d inside a slot", slot_freq, freq));
    end
    segment = next;
    segment_start = now;
    slot_freq = freq;
    slot_window = window;
  endfunction

  // The delay lets every output of one time step settle, so a step is judged once.
  longint unsigned change_time;

  always @(rst, freq, slow, hold, window) begin
    change_time = $time;
    #1;
    observe(change_time);
  end

  // STIMULUS
  task automatic release_reset();
    @(negedge clk) reset_n = 1'b1;
    @(posedge clk);
    running = 1'b1;
    first = 1'b1;
    segment = RESET;
    segment_start = $time;
    slot_freq = 0;
    slot_window = 0;
    if (rst !== 1'b1 || freq !== 4'd0 || slow !== 1'b0 || hold !== 1'b0)
      fail("sequence did not start in reset at index 0");
  endtask

  task automatic assert_reset();
    running = 1'b0;
    segment = NONE;
    reset_n = 1'b0;
    #1;
    if (rst !== 1'b1 || slow !== 1'b0 || hold !== 1'b0 || freq !== 4'd0 || window !== 5'd0)
      fail($sformatf("reset not taken at once: rst=%b slow=%b hold=%b freq=%b window=%b",
                     rst, slow, hold, freq, window));
  endtask

  task automatic expect_count(input string name, input int unsigned seen, input int unsigned expected);
    if (seen != expected)
      fail($sformatf("%s: %0d seen, expected %0d", name, seen, expected));
  endtask

  task automatic clear_counts();
    first_resets = 0;
    resets = 0;
    settles = 0;
    slows = 0;
    windows = 0;
    wraps = 0;
  endtask

  initial begin
    // power-up, reset_n low from time 0
    repeat (10) @(posedge clk);
    release_reset();

    // first frame, the whole first slot of the second, then three quarters of the next wait
    repeat (FIRST_RESET_CYCLES + WAIT_CYCLES + WINDOWS * WINDOW_CYCLES
            + (FREQUENCIES - 1) * SLOT_CYCLES + SLOT_CYCLES + RESET_CYCLES + 3 * WAIT_CYCLES / 4)
      @(posedge clk);
    #1;
    expect_count("first resets", first_resets, 1);
    expect_count("resets", resets, FREQUENCIES + 1);
    expect_count("waits at full gain", settles, FREQUENCIES + 2);
    expect_count("waits with slow high", slows, FREQUENCIES + 1);
    expect_count("windows", windows, (FREQUENCIES + 1) * WINDOWS);
    expect_count("frame wraps", wraps, 1);
    if (freq !== 4'd1 || rst !== 1'b0 || slow !== 1'b1 || hold !== 1'b0)
      fail($sformatf("mid-frame freq=%0d rst=%b slow=%b hold=%b, expected index 1 waiting with slow high",
                     freq, rst, slow, hold));

    // reset mid-frame with slow high, away from the clock edges
    #2;
    cycles += ($time - segment_start) / PERIOD;
    assert_reset();
    clear_counts();
    repeat (7) @(posedge clk);
    release_reset();

    // restart with the long reset, through the first slot into the next reset
    repeat (FIRST_RESET_CYCLES + WAIT_CYCLES + WINDOWS * WINDOW_CYCLES + RESET_CYCLES / 2)
      @(posedge clk);
    #1;
    expect_count("first resets after restart", first_resets, 1);
    expect_count("resets after restart", resets, 0);
    expect_count("waits at full gain after restart", settles, 1);
    expect_count("waits with slow high after restart", slows, 1);
    expect_count("windows after restart", windows, WINDOWS);
    if (freq !== 4'd1 || rst !== 1'b1 || slow !== 1'b0 || hold !== 1'b0)
      fail($sformatf("after restart freq=%0d rst=%b slow=%b hold=%b, expected index 1 in reset",
                     freq, rst, slow, hold));
    cycles += ($time - segment_start) / PERIOD;

    if (unknown)
      close_unknown($time);
    $display("SUMMARY failures=%0d cycles=%0d", failures, cycles);
    $finish;
  end

endmodule
