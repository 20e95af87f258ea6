// Handover from the FLL alone to the sampling loop, with the relock budget timer.
module addax_handover #(
  parameter int QUIET  = 128,       // clk cycles without far, 64 reference cycles
  parameter int HOLD   = 64,        // preset after a drop, a little over two R1*C1
  parameter int BUDGET = 1024       // relock budget, 5.1 us at 200 MHz
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,                 // attempt in progress
  input  logic begin_fll,           // start with the pump at once
  input  logic begin_hold,          // start with vtune preset, pump after a reference edge
  input  logic far_seen,
  input  logic toggle,
  output logic preset,
  output logic pump,
  output logic ss_en,
  output logic expired
);

  typedef enum logic [1:0] {IDLE, PRESET, FLL, SAMPLER} phase_t;

  phase_t      phase;
  logic [6:0]  hold_count;
  logic        toggle_seen;
  logic [7:0]  quiet_count;
  logic [10:0] budget_count;

  assign preset  = (phase == PRESET);
  assign pump    = (phase == FLL) || (phase == SAMPLER);
  assign ss_en   = (phase == SAMPLER);
  assign expired = run && (budget_count == BUDGET - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      hold_count   <= '0;
      toggle_seen  <= 1'b0;
      quiet_count  <= '0;
      budget_count <= '0;
    end else if (begin_hold) begin
      phase        <= PRESET;
      hold_count   <= '0;
      toggle_seen  <= 1'b0;
      budget_count <= '0;
    end else if (begin_fll) begin
      phase        <= FLL;
      quiet_count  <= '0;
      budget_count <= '0;
    end else if (!run) begin
      phase <= IDLE;
    end else begin
      if (budget_count != BUDGET - 1) budget_count <= budget_count + 1'b1;

      case (phase)
        // The pump stays off until a reference edge has arrived since the drop,
        // because a stopped reference would otherwise pump vtune to a rail before lor.
        PRESET: begin
          if (hold_count != HOLD - 1) hold_count <= hold_count + 1'b1;
          if (toggle) toggle_seen <= 1'b1;
          if (hold_count == HOLD - 1 && toggle_seen) begin
            phase       <= FLL;
            quiet_count <= '0;
          end
        end

        FLL:
          if (far_seen)                      quiet_count <= '0;
          else if (quiet_count == QUIET - 1) phase       <= SAMPLER;
          else                               quiet_count <= quiet_count + 1'b1;

        default: ;
      endcase
    end

endmodule
