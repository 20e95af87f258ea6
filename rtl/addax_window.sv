// Counts reference toggles over a fixed window of clk cycles, restarting after a gap.
module addax_window #(
  parameter int CYCLES = 256,
  parameter int GAP    = 0          // clk cycles without a toggle that spoil a window, 0 for none
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       clear,
  input  logic       keep_frame,    // a spoiled window runs to its end before it starts again
  input  logic       toggle,
  output logic       opening,       // the window starts counting on this edge
  output logic       done,          // one cycle, count valid
  output logic [8:0] count
);

  logic [7:0] cycles;
  logic [8:0] running;
  logic       busy, waiting, spoiled, capture;
  logic [2:0] quiet;                // clk cycles since the last toggle, saturating at GAP + 1
  logic       gap, in_gap;

  // GAP
  assign gap    = (GAP != 0) && !toggle && (quiet == 3'(GAP));
  assign in_gap = (GAP != 0) && !toggle && (quiet == 3'(GAP + 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                   quiet <= '0;
    else if (toggle)              quiet <= '0;
    else if (quiet != 3'(GAP + 1)) quiet <= quiet + 1'b1;

  // A window that meets a gap is counted again from the first toggle after it, so the
  // missing toggles never bias a count.
  assign opening = !clear && ((start && !gap && !in_gap) || (waiting && toggle));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy    <= 1'b0;
      waiting <= 1'b0;
      spoiled <= 1'b0;
      capture <= 1'b0;
      done    <= 1'b0;
      cycles  <= '0;
      running <= '0;
      count   <= '0;
    end else begin
      done    <= 1'b0;
      capture <= 1'b0;

      if (clear) begin
        busy    <= 1'b0;
        waiting <= 1'b0;
        spoiled <= 1'b0;
      end else if (opening) begin
        busy    <= 1'b1;
        waiting <= 1'b0;
        spoiled <= 1'b0;
        cycles  <= '0;
        running <= '0;
      end else if (start) begin
        busy    <= 1'b0;
        waiting <= 1'b1;
        spoiled <= 1'b0;
      end else if (busy) begin
        if (toggle && running != '1) running <= running + 1'b1;
        cycles <= cycles + 1'b1;

        if (gap && !keep_frame) begin
          busy    <= 1'b0;
          waiting <= 1'b1;
        end else if (cycles == 8'(CYCLES - 1)) begin
          busy <= 1'b0;
          if (spoiled || gap) waiting <= 1'b1;
          else                capture <= 1'b1;
        end else if (gap) begin
          spoiled <= 1'b1;
        end
      end

      // COUNT CAPTURE
      if (capture && !clear && !opening) begin
        count <= running;
        done  <= 1'b1;
      end
    end

endmodule
