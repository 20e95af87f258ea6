// Counts reference toggles over a fixed window of clk cycles.
module addax_window #(
  parameter int CYCLES = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       toggle,
  output logic       done,          // one cycle, count valid
  output logic [8:0] count
);

  logic [8:0] cycles;
  logic [8:0] running;
  logic [8:0] running_next;
  logic       busy;

  assign running_next = (toggle && running != '1) ? running + 1'b1 : running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy    <= 1'b0;
      done    <= 1'b0;
      cycles  <= '0;
      running <= '0;
      count   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy    <= 1'b1;
        cycles  <= '0;
        running <= '0;
      end else if (busy) begin
        running <= running_next;
        cycles  <= cycles + 1'b1;
        if (cycles == CYCLES - 1) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= running_next;
        end
      end
    end

endmodule
