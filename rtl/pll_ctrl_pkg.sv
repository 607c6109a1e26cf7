// Register map, field positions, sequencer lengths and pump table of pll_ctrl.
`timescale 1ns/1ps

package pll_ctrl_pkg;

  // REGISTER ADDRESSES
  localparam logic [2:0] ADDR_CTRL       = 3'd0;
  localparam logic [2:0] ADDR_MON_WINDOW = 3'd1;
  localparam logic [2:0] ADDR_MON_MIN    = 3'd2;
  localparam logic [2:0] ADDR_MON_MAX    = 3'd3;
  localparam logic [2:0] ADDR_STATUS     = 3'd4;
  localparam logic [2:0] ADDR_MON_COUNT  = 3'd5;
  localparam logic [2:0] ADDR_RELOCKS    = 3'd6;
  localparam logic [2:0] ADDR_OVERRIDE   = 3'd7;

  // CTRL
  localparam int CTRL_ENABLE    = 0;
  localparam int CTRL_RATIO_LSB = 1;  // N in bits 5:1
  localparam int CTRL_RATIO_W   = 5;
  localparam int CTRL_RESTART   = 6;  // reads 0
  localparam int CTRL_RELOCK_EN = 7;
  localparam int CTRL_BAND_OVR  = 8;
  localparam int CTRL_ICP_OVR   = 9;

  // OVERRIDE
  localparam int OVERRIDE_BAND_LSB = 0;  // bits 3:0
  localparam int OVERRIDE_ICP_LSB  = 4;  // bits 7:4

  // STATUS
  localparam int STATUS_LOCKED    = 0;
  localparam int STATUS_LOST_LOCK = 1;  // write 1 to clear
  localparam int STATUS_CAL_ERROR = 2;
  localparam int STATUS_CFG_ERROR = 3;  // write 1 to clear
  localparam int STATUS_MON_FAIL  = 4;  // write 1 to clear
  localparam int STATUS_CAL_DONE  = 5;
  localparam int STATUS_BAND_LSB  = 8;  // bits 11:8
  localparam int STATUS_ICP_LSB   = 12; // bits 15:12

  // ACCEPTED VALUES
  localparam int RATIO_MIN  = 16;
  localparam int RATIO_MAX  = 30;
  localparam int WINDOW_MIN = 32;
  localparam int WINDOW_MAX = 256;

  // RESET VALUES
  localparam logic [4:0]  RATIO_RESET   = 5'd16;
  localparam logic [8:0]  WINDOW_RESET  = 9'd32;
  localparam logic [11:0] MON_MIN_RESET = 12'd0;
  localparam logic [11:0] MON_MAX_RESET = 12'd4095;

  // SEQUENCER LENGTHS
  localparam int BIAS_CYCLES         = 32;
  localparam int PRESET_CYCLES       = 32;
  localparam int SETTLE_CYCLES       = 2;
  localparam int COUNT_CYCLES        = 32;
  localparam int LEVEL_SETTLE_CYCLES = 8;     // after a preset code step
  localparam int LEVEL_COUNT_CYCLES  = 64;    // the last two counts of the code search
  localparam int LEVEL_WINDOW_RATIO  = LEVEL_COUNT_CYCLES / COUNT_CYCLES;
  // Boost falls as the code search ends and the loop is released this many cycles later, so that node B
  // reaches its unboosted level while the preset still holds node A (make bench-lpf-release). 2 to 65.
  localparam int BOOST_SETTLE_CYCLES = 16;
  localparam int LOCK_WINDOWS        = 2;     // good windows in a row
  localparam int LATE_LIMIT          = 4;     // late samples in a row that lose lock
  localparam int TIMEOUT_WINDOWS     = 32;    // windows from release to lock
  localparam int RELOCK_SPAN         = 1024;  // spans of 32 cycles in which a third relock raises cal_error

  // PRESET LEVEL CODES
  // Code c gives (0.45 + 0.05 c) x vdd / 1.8 V, and the search keeps to codes 1 to 15.
  localparam logic [3:0] PLEV_CENTRE = 4'd8;
  localparam logic [3:0] PLEV_LOW    = 4'd1;
  localparam logic [3:0] PLEV_HIGH   = 4'd15;

  localparam logic [3:0] BAND_RESET = 4'd8;

  // PUMP CODE PER BAND
  // Pump code by band, so that Icp·R·Kvco/f holds from band to band at the preset (make bench-cp-gain at
  // tt, slow, fast, slow_cold and fast_hot). Icarus 13 takes no array parameter, so the table is one
  // vector with band b in bits 4b+3:4b, and band 15 is listed first.
  localparam logic [63:0] ICP_TABLE = {4'd5, 4'd5, 4'd6, 4'd6, 4'd6, 4'd6, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd4, 4'd4, 4'd4, 4'd4, 4'd4};

  localparam logic [3:0] ICP_RESET = ICP_TABLE[4*BAND_RESET +: 4];

endpackage
