// Start-up sequencer: qualification, search with the gain count, lock attempts with one retry, and loss handling.
module addax_sequencer #(
  parameter int QUALIFY = 32        // reference toggles before a search or relock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       toggle,
  input  logic       lor,
  input  logic       lor_next,
  input  logic       gate_en,
  input  logic       far_seen,

  // band search
  input  logic       search_done,
  input  logic [5:0] search_band,
  input  logic [5:0] search_other,
  input  logic [5:0] search_trial,
  input  logic       search_walking,
  input  logic       search_calibrating,
  output logic       search_start,  // registered, a cycle after the state
  output logic       search_walk,
  output logic       search_abort,

  // gain count
  input  logic       cal_ready,
  input  logic       cal_valid,
  output logic       cal_abort,
  output logic       cal_recount,
  output logic       cal_frames,
  output logic       cal_frames_open,
  output logic       cal_load,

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
  output logic       lockdet_enable,  // registered
  output logic       in_lock,

  // loop controls, each from a flop
  output logic [5:0] band,
  output logic [5:0] band_chosen,
  output logic       vt_pre,
  output logic       fcp_en,
  output logic       pfd_en,
  output logic       ss_en,
  output logic       wide,
  output logic       pfd_clr,
  output logic       lock,
  output logic       cal_fail,
  output logic       cal,
  output logic       short_limit,
  output logic       gate_open,
  output logic       cal_failed,    // sticky until reset
  output logic [2:0] status
);

  // Codes 0 to 4 keep the values that the status register had before the calibration.
  typedef enum logic [2:0] {
    QUALIFYING = 3'd0,
    SEARCHING  = 3'd1,
    ATTEMPT    = 3'd2,
    LOCKED     = 3'd3,
    FAILED     = 3'd4,
    COUNTING   = 3'd5,
    REPEATING  = 3'd6
  } state_t;

  state_t     state, state_next;
  logic [5:0] band_q, other_q;
  logic       retry_used, relock, ever_locked;
  logic [4:0] qualify_count;
  logic [2:0] gate_quiet;           // clk cycles since gate_en fell, saturating
  logic       gate_shut;
  logic       code_stale, code_settled;
  logic       pump_on, pfd_on;
  logic       start_search, walk_search, abort_search;

  // NEXT STATE
  always_comb begin
    state_next      = state;
    start_search    = 1'b0;
    walk_search     = 1'b0;
    abort_search    = 1'b0;
    cal_recount     = 1'b0;
    cal_frames_open = 1'b0;
    begin_fll       = 1'b0;
    begin_hold      = 1'b0;

    if (lor) begin
      state_next   = QUALIFYING;
      abort_search = 1'b1;
    end else begin
      case (state)
        QUALIFYING:
          if (toggle && qualify_count == 5'(QUALIFY - 1)) begin
            if (ever_locked) begin
              state_next = ATTEMPT;
              begin_fll  = 1'b1;
            end else begin
              state_next   = SEARCHING;
              start_search = 1'b1;
            end
          end

        SEARCHING:
          if (search_done && search_walking) begin
            state_next = ATTEMPT;
            begin_fll  = 1'b1;
          end else if (search_done) begin
            state_next = COUNTING;
          end

        COUNTING:
          if (cal_ready && cal_valid) begin
            state_next = ATTEMPT;
            begin_fll  = 1'b1;
          end else if (cal_ready) begin
            state_next      = REPEATING;
            cal_recount     = 1'b1;
            cal_frames_open = 1'b1;
          end

        REPEATING:
          if (cal_ready && cal_valid) begin
            state_next = ATTEMPT;
            begin_fll  = 1'b1;
          end else if (cal_ready) begin
            state_next = FAILED;
          end

        ATTEMPT:
          if (lock_ok) begin
            state_next = LOCKED;
          end else if (handover_expired) begin
            if (relock) begin
              state_next  = SEARCHING;
              walk_search = 1'b1;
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

      // A failed part searches afresh once the reference is back.
      if (lor && state == FAILED) begin
        relock      <= 1'b0;
        ever_locked <= 1'b0;
      end else if (lor) begin
        relock <= ever_locked;
      end
      if (state == LOCKED && loss) relock <= 1'b1;
      if (state_next == LOCKED) ever_locked <= 1'b1;

      // retry in the other code of the bracket
      if (state == ATTEMPT && begin_hold) begin
        band_q     <= other_q;
        other_q    <= band_q;
        retry_used <= 1'b1;
      end
      if (walk_search) relock <= 1'b0;
    end

  // SEARCH REQUESTS
  // Registered, so the search and the count never see the qualification compare.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      search_start <= 1'b0;
      search_walk  <= 1'b0;
      search_abort <= 1'b0;
    end else begin
      search_start <= start_search;
      search_walk  <= walk_search;
      search_abort <= abort_search;
    end

  assign cal_abort = lor || search_start;

  // GM CODE REFRESH
  // The code follows the band a cycle after it changes, so it is loaded a cycle later
  // still, during the attempt. A relock from frozen codes never reloads it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_stale   <= 1'b0;
      code_settled <= 1'b0;
    end else if (cal_load) begin
      code_stale   <= 1'b0;
      code_settled <= 1'b0;
    end else begin
      if ((state == SEARCHING && search_done) ||
          (state == ATTEMPT && begin_hold)) code_stale <= 1'b1;
      code_settled <= code_stale;
    end

  assign cal_load = (state == ATTEMPT) && code_settled;

  // GATE SHUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          gate_quiet <= 3'd4;
    else if (gate_en)    gate_quiet <= '0;
    else if (!gate_shut) gate_quiet <= gate_quiet + 1'b1;

  assign gate_shut = (gate_quiet == 3'd4);

  // OUTPUTS
  // Each control is a flop. lock, the pump, the PFD and ss_en fall on the edge that
  // leaves lock, starts a hold or sets lor; the rest follow the state a cycle later.
  assign pump_on = !lor_next && (state == ATTEMPT) && (state_next == ATTEMPT) &&
                   handover_pump && !begin_hold;
  assign pfd_on  = pump_on || (!lor_next && state_next == LOCKED);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band           <= 6'd32;
      vt_pre         <= 1'b1;
      fcp_en         <= 1'b0;
      pfd_en         <= 1'b0;
      ss_en          <= 1'b0;
      wide           <= 1'b0;
      pfd_clr        <= 1'b1;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      cal_failed     <= 1'b0;
      cal            <= 1'b0;
      short_limit    <= 1'b0;
      lockdet_enable <= 1'b0;
    end else begin
      band           <= (state == SEARCHING) ? search_trial : band_q;
      vt_pre         <= gate_shut && (lor || state == QUALIFYING || state == FAILED ||
                                      (state == SEARCHING && !search_calibrating && !search_done) ||
                                      (state == COUNTING && !cal_ready) ||
                                      (state == ATTEMPT && handover_preset));
      fcp_en         <= pump_on;
      pfd_en         <= pfd_on;
      ss_en          <= !lor_next && ((state == ATTEMPT && state_next == ATTEMPT && handover_ss_en &&
                                       !begin_hold) || state_next == LOCKED);
      wide           <= (state_next == LOCKED);
      pfd_clr        <= far_seen || !pfd_on;
      lock           <= (state_next == LOCKED);
      cal_fail       <= (state_next == FAILED);
      cal_failed     <= cal_failed || (state_next == FAILED);
      cal            <= !lor_next && ((state == SEARCHING && (search_calibrating || search_done)) ||
                                      state == COUNTING || state == REPEATING);
      short_limit    <= (state_next == ATTEMPT) || (state_next == LOCKED);
      lockdet_enable <= (state == ATTEMPT) && handover_ss_en && !lor;
    end

  assign handover_run = (state == ATTEMPT);
  assign in_lock      = (state == LOCKED);
  assign gate_open    = (state == LOCKED) && (state_next == LOCKED);
  assign cal_frames   = (state == REPEATING) && !cal_ready;
  assign band_chosen  = band_q;
  assign status       = state;

endmodule
