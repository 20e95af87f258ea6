// Start-up sequencer: qualification, search, lock attempts with one retry, and loss handling.
module addax_sequencer #(
  parameter int QUALIFY = 32        // reference toggles before a search or relock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       toggle,
  input  logic       lor,
  input  logic       gate_en,
  input  logic       far_seen,

  // band search
  input  logic       search_done,
  input  logic [5:0] search_band,
  input  logic [5:0] search_other,
  input  logic [5:0] search_trial,
  output logic       search_start,
  output logic       search_walk,
  output logic       search_abort,

  // handover and lock detector
  input  logic       handover_preset,
  input  logic       handover_pump,
  input  logic       handover_ss_en,
  input  logic       handover_expired,
  output logic       handover_run,
  output logic       begin_fll,
  output logic       begin_hold,
  input  logic       lock_ok,
  input  logic       loss,
  output logic       lockdet_enable,

  // loop controls
  output logic [5:0] band,
  output logic       vt_pre,
  output logic       fcp_en,
  output logic       pfd_en,
  output logic       ss_en,
  output logic       wide,
  output logic       pfd_clr,
  output logic       lock,
  output logic       cal_fail,
  output logic       short_limit,
  output logic [2:0] status
);

  typedef enum logic [2:0] {QUALIFYING, SEARCHING, ATTEMPT, LOCKED, FAILED} state_t;

  state_t     state, state_next;
  logic [5:0] band_q, other_q;
  logic       retry_used, relock, ever_locked;
  logic [4:0] qualify_count;
  logic [2:0] gate_quiet;           // clk cycles since gate_en fell, saturating
  logic       gate_shut;

  // NEXT STATE
  always_comb begin
    state_next   = state;
    search_start = 1'b0;
    search_walk  = 1'b0;
    search_abort = 1'b0;
    begin_fll    = 1'b0;
    begin_hold   = 1'b0;

    if (lor && state != FAILED) begin
      state_next   = QUALIFYING;
      search_abort = 1'b1;
    end else begin
      case (state)
        QUALIFYING:
          if (toggle && qualify_count == QUALIFY - 1) begin
            if (ever_locked) begin
              state_next = ATTEMPT;
              begin_fll  = 1'b1;
            end else begin
              state_next   = SEARCHING;
              search_start = 1'b1;
            end
          end

        SEARCHING:
          if (search_done) begin
            state_next = ATTEMPT;
            begin_fll  = 1'b1;
          end

        ATTEMPT:
          if (lock_ok) begin
            state_next = LOCKED;
          end else if (handover_expired) begin
            if (relock) begin
              state_next  = SEARCHING;
              search_walk = 1'b1;
            end else if (!retry_used) begin
              begin_hold = 1'b1;
            end else begin
              state_next = FAILED;
            end
          end

        LOCKED:
          if (loss) begin
            state_next = ATTEMPT;
            begin_hold = 1'b1;
          end

        default: ;
      endcase
    end
  end

  // STATE AND BAND
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= QUALIFYING;
      band_q        <= 6'd32;
      other_q       <= 6'd31;
      retry_used    <= 1'b0;
      relock        <= 1'b0;
      ever_locked   <= 1'b0;
      qualify_count <= '0;
    end else begin
      state <= state_next;

      if (state_next == QUALIFYING && state != QUALIFYING) qualify_count <= '0;
      else if (lor)                                       qualify_count <= '0;
      else if (toggle && state == QUALIFYING)             qualify_count <= qualify_count + 1'b1;

      if (state == SEARCHING && search_done) begin
        band_q     <= search_band;
        other_q    <= search_other;
        retry_used <= 1'b0;
        relock     <= 1'b0;
      end

      if (lor && state != FAILED) relock <= ever_locked;
      if (state == LOCKED && loss) relock <= 1'b1;
      if (state_next == LOCKED) ever_locked <= 1'b1;

      // retry in the other code of the bracket
      if (state == ATTEMPT && state_next == ATTEMPT && begin_hold) begin
        band_q     <= other_q;
        other_q    <= band_q;
        retry_used <= 1'b1;
      end
      if (search_walk) relock <= 1'b0;
    end

  // GATE SHUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         gate_quiet <= 3'd4;
    else if (gate_en)   gate_quiet <= '0;
    else if (!gate_shut) gate_quiet <= gate_quiet + 1'b1;

  assign gate_shut = (gate_quiet == 3'd4);

  // OUTPUTS
  // lor overrides every state here, a cycle before the state itself follows it.
  assign handover_run   = (state == ATTEMPT);
  assign lockdet_enable = (state == ATTEMPT) && handover_ss_en && !lor;
  assign band           = (state == SEARCHING) ? search_trial : band_q;
  assign lock           = (state == LOCKED);
  assign wide           = lock;
  assign cal_fail       = (state == FAILED);
  assign fcp_en         = !lor && (state == ATTEMPT) && handover_pump;
  assign pfd_en         = !lor && (((state == ATTEMPT) && handover_pump) || lock);
  assign ss_en          = !lor && (((state == ATTEMPT) && handover_ss_en) || lock);
  assign pfd_clr        = far_seen || !pfd_en;
  assign short_limit    = lock || ((state == ATTEMPT) && relock);
  assign vt_pre         = gate_shut && (lor || state == QUALIFYING || state == SEARCHING ||
                                        state == FAILED || ((state == ATTEMPT) && handover_preset));
  assign status         = state;

endmodule
