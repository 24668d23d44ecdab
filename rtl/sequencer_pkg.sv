// Frame constants and frequency table of the sequencer.
package sequencer_pkg;

  // CLOCK
  localparam int unsigned CLOCK_HZ = 50_000_000;
  localparam int unsigned SYNC_STAGES = 2;

  // FRAME
  localparam int unsigned WINDOW_CYCLES = 5_000;                 // 100 us, also the tick period
  localparam int unsigned FIRST_RESET_TICKS = 5_000;             // 0.5 s
  localparam int unsigned RESET_TICKS = 1;                       // 100 us
  localparam int unsigned WAIT_TICKS = 100;                      // 10 ms
  localparam int unsigned SLOW_TICKS = 50;                       // last 5 ms of the wait at low servo gain
  localparam int unsigned WINDOWS = 32;
  localparam int unsigned FREQUENCIES = 9;

  localparam int unsigned FIRST_RESET_CYCLES = FIRST_RESET_TICKS * WINDOW_CYCLES;
  localparam int unsigned RESET_CYCLES = RESET_TICKS * WINDOW_CYCLES;
  localparam int unsigned WAIT_CYCLES = WAIT_TICKS * WINDOW_CYCLES;
  localparam int unsigned SLOT_CYCLES = RESET_CYCLES + WAIT_CYCLES + WINDOWS * WINDOW_CYCLES;

  // FREQUENCY TABLE
  // Units of 10 kHz, so that a 100 us window holds whole periods of every entry.
  localparam int unsigned FREQUENCY_UNIT_HZ = 10_000;

  function automatic int unsigned frequency_10khz(input int unsigned index);
    case (index)
      0: return 1;
      1: return 2;
      2: return 5;
      3: return 10;
      4: return 20;
      5: return 50;
      6: return 100;
      7: return 200;
      8: return 1000;
      default: return 0;
    endcase
  endfunction

endpackage
