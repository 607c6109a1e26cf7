// Sequencer lengths of a package from before boost ended ahead of the release.
package package_without_boost;

  // SEQUENCER LENGTHS
  localparam int PRESET_CYCLES       = 32;
  localparam int LEVEL_COUNT_CYCLES  = 64;
  localparam int LOCK_WINDOWS        = 2;

endpackage
