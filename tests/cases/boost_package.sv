// Sequencer lengths of a package in which boost ends four reference cycles before the release.
package boost_package;

  // SEQUENCER LENGTHS
  localparam int PRESET_CYCLES       = 32;
  localparam int LEVEL_COUNT_CYCLES  = 64;
  localparam int BOOST_SETTLE_CYCLES = 4;     // from boost's fall to the release
  localparam int LOCK_WINDOWS        = 2;

endpackage
