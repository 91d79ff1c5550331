// HOOT logic constants

package hoot_pkg;

  // Tester phase codes. Each step of the sequence changes one bit, so the code
  // can cross into the ring domains through a plain synchroniser.
  localparam logic [2:0] PHASE_IDLE        = 3'b000;
  localparam logic [2:0] PHASE_SLOW        = 3'b001;
  localparam logic [2:0] PHASE_FAST_SETTLE = 3'b011;
  localparam logic [2:0] PHASE_FAST        = 3'b010;
  localparam logic [2:0] PHASE_DONE        = 3'b110;

endpackage
