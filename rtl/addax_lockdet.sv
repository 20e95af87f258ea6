// Lock detector: a clean count window with the sampler inside its window, and loss in lock.
module addax_lockdet #(
  parameter int TARGET = 128,
  parameter int SLACK  = 1          // toggles a window may be off, the synchroniser can slip one
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,              // sampler loop closed, not yet locked
  input  logic locked,
  input  logic far_seen,
  input  logic ssok_seen,
  input  logic toggle,
  output logic lock_ok,             // one cycle
  output logic loss
);

  logic       bad;
  logic       running;
  logic       window_start, window_done;
  logic [8:0] count;

  assign bad  = far_seen || !ssok_seen;
  assign loss = locked && bad;

  addax_window u_window (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (window_start),
    .clear      (!enable),
    .keep_frame (1'b0),
    .toggle     (toggle),
    .opening    (),
    .done       (window_done),
    .count      (count)
  );

  // WINDOW CONTROL
  // Any far or a sample outside the ssok window restarts the count from zero.
  assign window_start = enable && (bad || !running);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      lock_ok <= 1'b0;
    end else begin
      lock_ok <= 1'b0;
      if (!enable) begin
        running <= 1'b0;
      end else if (window_start) begin
        running <= 1'b1;
      end else if (window_done) begin
        running <= 1'b0;
        lock_ok <= (count >= TARGET - SLACK) && (count <= TARGET + SLACK);
      end
    end

endmodule
