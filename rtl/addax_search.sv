// Band search: binary over the lock codes, or a walk from a frozen band, then the nearer of a bracket.
module addax_search #(
  parameter int TARGET    = 128,    // toggles in a window at the exact ratio
  parameter int CODE_LOW  = 1,
  parameter int CODE_HIGH = 62,
  parameter int GAP       = 6,      // the fastest search clock gives a toggle every four or five cycles
  parameter int CAL_SPAN  = 3       // high - low at or below which the windows sweep for the calibration
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,         // binary over the whole range
  input  logic       start_walk,    // step from from_band
  input  logic [5:0] from_band,
  input  logic       abort,
  input  logic       toggle,
  output logic [5:0] trial,         // code under test
  output logic       walking,
  output logic       calibrating,   // this and every later window of the search sweep vtune
  output logic       sweep_open,    // a sweeping window starts counting on this edge
  output logic       done,          // one cycle, band and other valid
  output logic [5:0] band,
  output logic [5:0] other          // the rest of the bracket, for the retry
);

  typedef enum logic [2:0] {IDLE, STEP, SETTLE, MEASURE, FILL, COMPARE, CHOOSE} state_t;

  state_t     state;
  logic [5:0] low, high;            // codes below low are fast, high and above are slow
  logic       have_high, have_low;  // counts at high and at low - 1 are known
  logic [8:0] count_high, count_below;
  logic       first, walk_up;
  logic [1:0] filling;              // 1: count at high, 2: count at low - 1
  logic [1:0] sweeps;               // sweeping windows measured
  logic       window_start, window_open, window_done;
  logic [8:0] count;
  logic [5:0] next_trial;
  logic [9:0] error_high, error_below;
  logic       high_nearer;

  addax_window #(.GAP(GAP)) u_window (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (window_start),
    .clear      (abort || start || start_walk),
    .keep_frame (calibrating),
    .toggle     (toggle),
    .opening    (window_open),
    .done       (window_done),
    .count      (count)
  );

  assign sweep_open = window_open && calibrating;

  // NEXT CODE
  always_comb begin
    if (!walking)     next_trial = 6'((7'(low) + 7'(high)) >> 1);
    else if (walk_up) next_trial = low;
    else              next_trial = high - 1'b1;
  end

  // DISTANCES FROM TARGET
  assign error_high  = (count_high >= TARGET) ? 10'(count_high - TARGET) : 10'(TARGET - count_high);
  assign error_below = (count_below <= TARGET) ? 10'(TARGET - count_below) : 10'(count_below - TARGET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      low          <= 6'(CODE_LOW);
      high         <= 6'(CODE_HIGH);
      have_high    <= 1'b0;
      have_low     <= 1'b0;
      count_high   <= '0;
      count_below  <= '0;
      walking      <= 1'b0;
      calibrating  <= 1'b0;
      first        <= 1'b0;
      walk_up      <= 1'b0;
      filling      <= 2'd0;
      sweeps       <= 2'd0;
      high_nearer  <= 1'b0;
      trial        <= 6'd32;
      band         <= 6'd32;
      other        <= 6'd31;
      done         <= 1'b0;
      window_start <= 1'b0;
    end else begin
      done         <= 1'b0;
      window_start <= 1'b0;

      if (abort) begin
        state       <= IDLE;
        calibrating <= 1'b0;
      end else if (start || start_walk) begin
        low         <= 6'(CODE_LOW);
        high        <= 6'(CODE_HIGH);
        have_high   <= 1'b0;
        have_low    <= 1'b0;
        filling     <= 2'd0;
        sweeps      <= 2'd0;
        walking     <= start_walk;
        calibrating <= 1'b0;
        first       <= start_walk;
        if (start_walk) begin
          trial <= (from_band < CODE_LOW) ? 6'(CODE_LOW) :
                   (from_band > CODE_HIGH) ? 6'(CODE_HIGH) : from_band;
          state <= SETTLE;
        end else begin
          state <= STEP;
        end
      end else begin
        case (state)
          IDLE: ;

          STEP:
            if (low < high) begin
              trial <= next_trial;
              if (!walking && high - low <= 6'(CAL_SPAN)) calibrating <= 1'b1;
              state <= SETTLE;
            end else begin
              state <= FILL;
            end

          // The band output follows trial a cycle later, so the count starts one more cycle on.
          SETTLE: begin
            window_start <= 1'b1;
            if (calibrating) sweeps <= sweeps + 1'b1;
            state        <= MEASURE;
          end

          MEASURE:
            if (window_done && filling == 2'd1) begin
              count_high <= count;
              have_high  <= 1'b1;
              filling    <= 2'd0;
              state      <= FILL;
            end else if (window_done && filling == 2'd2) begin
              count_below <= count;
              have_low    <= 1'b1;
              filling     <= 2'd0;
              state       <= FILL;
            end else if (window_done) begin
              first <= 1'b0;
              if (first) walk_up <= (count < TARGET);
              if (count < TARGET) begin
                low         <= trial + 1'b1;
                count_below <= count;
                have_low    <= 1'b1;
              end else begin
                high       <= trial;
                count_high <= count;
                have_high  <= 1'b1;
              end
              state <= STEP;
            end

          // Fetch a bracket count that the search never measured, at either end of the range.
          // When the bracket closes after a single sweeping window (boundary at code 31), its
          // upper code is counted again under the sweep, so the gain count always spans two.
          FILL:
            if (!have_high) begin
              trial   <= low;
              filling <= 2'd1;
              state   <= SETTLE;
            end else if (!have_low && low > CODE_LOW) begin
              trial   <= low - 1'b1;
              filling <= 2'd2;
              state   <= SETTLE;
            end else if (calibrating && sweeps < 2'd2) begin
              trial   <= low;
              filling <= 2'd1;
              state   <= SETTLE;
            end else begin
              state <= COMPARE;
            end

          COMPARE: begin
            high_nearer <= (error_high <= error_below);
            state       <= CHOOSE;
          end

          CHOOSE: begin
            if (!have_low) begin
              band  <= low;
              other <= low + 1'b1;
            end else if (high_nearer) begin
              band  <= low;
              other <= low - 1'b1;
            end else begin
              band  <= low - 1'b1;
              other <= low;
            end
            calibrating <= 1'b0;
            done        <= 1'b1;
            state       <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
