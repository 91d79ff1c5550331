// Tester edge counters of one ring

module hoot_tester_count
  import hoot_pkg::*;
(
  input  logic        ring,
  input  logic        reset_n,
  input  logic [2:0]  phase,
  output logic [13:0] slow_count,
  output logic [13:0] fast_count
);

  logic [2:0] phase_sync;

  // Bring the phase code into the ring domain
  hoot_sync #(.WIDTH(3)) phase_sync_flops (
    .clock   (ring),
    .reset_n (reset_n),
    .data_in (phase),
    .data_out(phase_sync)
  );

  // Count edges over each hold window
  always_ff @(posedge ring or negedge reset_n)
    if (!reset_n) begin
      slow_count <= '0;
      fast_count <= '0;
    end else begin
      case (phase_sync)
        PHASE_IDLE: begin
          slow_count <= '0;
          fast_count <= '0;
        end
        PHASE_SLOW: if (!(&slow_count)) slow_count <= slow_count + 14'd1;
        PHASE_FAST: if (!(&fast_count)) fast_count <= fast_count + 14'd1;
        default: ;
      endcase
    end

endmodule
