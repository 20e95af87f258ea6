// Handover from the FLL alone to the sampling loop, with the relock budget.
module addax_handover #(
  parameter int HOLD   = 32,        // toggles of preset after a drop, a little over two R1*C1
  parameter int QUIET  = 64,        // reference cycles without far before ss_en
  parameter int BUDGET = 464,       // toggles, 4.83 us at 96 MHz and 4.46 us at 104 MHz
  parameter int STALE  = 4          // clk cycles from a reference edge to its registered toggle, at most
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,                 // attempt in progress
  input  logic begin_fll,           // start the FLL, pump after the next toggle
  input  logic begin_hold,          // start with vtune preset
  input  logic far_seen,
  input  logic toggle,
  output logic preset,
  output logic pump,
  output logic ss_en,
  output logic expired              // registered, budget used up
);

  typedef enum logic [2:0] {IDLE, PRESET, WAIT, FLL, SAMPLER} phase_t;

  phase_t     phase;
  logic [4:0] hold_count;
  logic [2:0] wait_count;
  logic [5:0] quiet_count;
  logic [8:0] budget_count;

  assign preset = (phase == PRESET);
  assign pump   = (phase == FLL) || (phase == SAMPLER);
  assign ss_en  = (phase == SAMPLER);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      hold_count   <= '0;
      wait_count   <= '0;
      quiet_count  <= '0;
      budget_count <= '0;
      expired      <= 1'b0;
    end else if (begin_hold) begin
      phase        <= PRESET;
      hold_count   <= '0;
      budget_count <= '0;
      expired      <= 1'b0;
    end else if (begin_fll) begin
      phase        <= WAIT;
      wait_count   <= '0;
      budget_count <= '0;
      expired      <= 1'b0;
    end else if (!run) begin
      phase   <= IDLE;
      expired <= 1'b0;
    end else begin
      if (toggle && budget_count != 9'(BUDGET)) budget_count <= budget_count + 1'b1;
      expired <= (budget_count == 9'(BUDGET));

      // Every phase before the pump ends on a toggle, so a stopped reference never
      // pumps vtune, and lor follows four cycles after the last toggle.
      case (phase)
        PRESET:
          if (toggle) begin
            hold_count <= hold_count + 1'b1;
            if (hold_count == 5'(HOLD - 1)) begin
              phase       <= FLL;
              quiet_count <= '0;
            end
          end

        // A toggle in the first cycles can come from an edge before the FLL started.
        WAIT:
          if (wait_count != 3'(STALE)) begin
            wait_count <= wait_count + 1'b1;
          end else if (toggle) begin
            phase       <= FLL;
            quiet_count <= '0;
          end

        FLL:
          if (far_seen)                                    quiet_count <= '0;
          else if (toggle && quiet_count == 6'(QUIET - 1)) phase       <= SAMPLER;
          else if (toggle)                                 quiet_count <= quiet_count + 1'b1;

        default: ;
      endcase
    end

endmodule
