// HOOT logic constants

package hoot_pkg;

  // Tester phase codes. Each step of the sequence changes one bit, so the code
  // can cross into the ring domains through a plain synchroniser.
  localparam logic [2:0] PHASE_IDLE        = 3'b000;
  localparam logic [2:0] PHASE_SLOW        = 3'b001;
  localparam logic [2:0] PHASE_FAST_SETTLE = 3'b011;
  localparam logic [2:0] PHASE_FAST        = 3'b010;
  localparam logic [2:0] PHASE_DONE        = 3'b110;

  // Inter-stage coefficient at reset, unsigned Q0.12. K = (F_F2 - F_S2) / F_F1
  // from the typical ring frequencies: (31.25 - 19.15) / 31.20 MHz = 0.38782.
  // The model and the testbenches read it, the logic itself does not.
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [11:0] COEF_RESET = 12'd1589;
  /* verilator lint_on UNUSEDPARAM */

endpackage
