// Loop-gain calibration: vtune sweep, window comparator count and the gm code.
module addax_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       toggle,
  input  logic       ssok_seen,

  // search and sequencer
  input  logic       abort,         // lor or a new search: the count stops, the last result stays
  input  logic       window_sweep,  // the search's windows sweep
  input  logic       sweep_open,    // a sweeping search window starts counting on this edge
  input  logic       frames,        // sweep in free-running frames at the chosen band
  input  logic       frames_open,   // the frames start on this edge
  input  logic       recount,       // the repeat count starts on this edge
  input  logic [5:0] band,          // chosen band
  input  logic       load_code,

  // register block, sck domain
  input  logic [3:0] trim,          // signed
  input  logic       override_en,
  input  logic [3:0] override_code,

  output logic       ready,         // count complete and judged
  output logic       valid,
  output logic [8:0] count,         // toggles with ssok high
  output logic [7:0] changes,       // ssok changes between successive toggles
  output logic [3:0] gm,
  output logic       sweep_up,
  output logic       sweep_dn
);

  `include "addax_cal_tables.svh"

  localparam int SAMPLES = 256;
  localparam logic [3:0] GM_RESET = 4'd8;   // middle of the geometric range, used before the first count

  logic        arm, armed, counting, complete, last_sample;
  logic [7:0]  samples;
  logic [14:0] above;               // count at or above each gain edge
  logic        judged;
  logic [3:0]  steps;
  logic [3:0]  code, gm_q;
  logic [7:0]  frame, frame_next;
  logic        active, active_next, frame_open;
  logic [1:0]  override_en_sync;
  logic [3:0]  trim_meta, trim_sync, override_meta, override_sync;

  // SWEEP FRAMES
  // One frame is 256 clk cycles: down for 64, up for 128, down for 64. A search window
  // and its frame open on the same edge and end together.
  assign frame_open  = sweep_open || frames_open;
  assign frame_next  = frame_open ? 8'd0 : frame + 1'b1;
  assign active_next = !abort &&
                       (frame_open || (active && (frames || (window_sweep && frame != 8'd255))));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      frame    <= '0;
      active   <= 1'b0;
      sweep_up <= 1'b0;
      sweep_dn <= 1'b0;
    end else begin
      frame    <= frame_next;
      active   <= active_next;
      sweep_up <= active_next && (frame_next >= 8'd64) && (frame_next < 8'd192);
      sweep_dn <= active_next && ((frame_next < 8'd64) || (frame_next >= 8'd192));
    end

  // COUNT
  // The count starts a cycle into the first sweeping window and runs across the windows,
  // the gaps between them and the hold after the search, for exactly 256 toggles.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) arm <= 1'b0;
    else        arm <= sweep_open && !armed && !abort;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed       <= 1'b0;
      counting    <= 1'b0;
      complete    <= 1'b0;
      samples     <= '0;
      count       <= '0;
      changes     <= '0;
      last_sample <= 1'b0;
    end else begin
      complete <= 1'b0;

      if (abort) begin
        armed    <= 1'b0;
        counting <= 1'b0;
      end else if (recount || arm) begin
        armed    <= 1'b1;
        counting <= 1'b1;
        samples  <= '0;
        count    <= '0;
        changes  <= '0;
      end else if (counting && toggle) begin
        samples     <= samples + 1'b1;
        count       <= count + 9'(ssok_seen);
        last_sample <= ssok_seen;
        if (samples != 8'd0 && ssok_seen != last_sample && changes != '1) changes <= changes + 1'b1;
        if (samples == 8'(SAMPLES - 1)) begin
          counting <= 1'b0;
          complete <= 1'b1;
        end
      end
    end

  // JUDGE AND MAP
  // The edge compares and the count of those passed take a cycle each.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      above  <= '0;
      judged <= 1'b0;
      ready  <= 1'b0;
      valid  <= 1'b0;
      steps  <= '0;
    end else begin
      judged <= 1'b0;
      if (recount || arm) begin
        ready <= 1'b0;
        valid <= 1'b0;
      end else if (complete && !abort) begin
        for (int k = 0; k < 15; k++) above[k] <= (count >= CAL_EDGES[9*k +: 9]);
        valid  <= (count >= 9'(CAL_COUNT_MIN)) && (count <= 9'(CAL_COUNT_MAX)) &&
                  (changes >= 8'(CAL_MIN_CHANGES));
        judged <= 1'b1;
      end else if (judged && !abort) begin
        steps <= 4'($countones(above));
        ready <= 1'b1;
      end
    end

  // REGISTER CROSSING
  // trim and the override come from the serial port's clock. Software changes the
  // override code with the override disabled, so enable and code never cross together.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_meta        <= '0;
      trim_sync        <= '0;
      override_meta    <= '0;
      override_sync    <= '0;
      override_en_sync <= '0;
    end else begin
      trim_meta        <= trim;
      trim_sync        <= trim_meta;
      override_meta    <= override_code;
      override_sync    <= override_meta;
      override_en_sync <= {override_en_sync[0], override_en};
    end

  // GM CODE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= GM_RESET;
    else        code <= clamp_code(7'(signed'(GM_BASE[6*band +: 6])) + 7'(steps) + 7'(signed'(trim_sync)));

  function automatic logic [3:0] clamp_code(input logic signed [6:0] sum);
    if (sum < 0)       return 4'd0;
    else if (sum > 15) return 4'd15;
    else               return sum[3:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gm_q <= GM_RESET;
      gm   <= GM_RESET;
    end else begin
      if (load_code) gm_q <= code;
      gm <= override_en_sync[1] ? override_sync : (load_code ? code : gm_q);
    end

endmodule
