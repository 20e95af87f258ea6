// Loss-of-reference detector with the reference toggle synchroniser and the gate flop.
module addax_lor #(
  parameter int LOCKED_LIMIT = 4,   // clk cycles without a toggle while locked
  parameter int SEARCH_LIMIT = 16   // the ring can run at twice the lock rate during the search
) (
  input  logic clk,
  input  logic rst_n,
  input  logic \ref ,
  input  logic short_limit,         // locked or relocking: use LOCKED_LIMIT
  input  logic lock,
  output logic toggle,              // one clk cycle per reference period
  output logic lor,
  output logic gate_en
);

  logic       ref_toggle;
  logic       toggle_meta, toggle_sync, toggle_last;
  logic [4:0] since_toggle;
  logic       lor_set;
  logic       gate_q;

  // REFERENCE DOMAIN
  always_ff @(posedge \ref or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;

  // SYNCHRONISER
  // The first stage samples on the falling edge. In lock the reference edge sits
  // next to the rising clk edge, so it is half a period away from this flop.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) toggle_meta <= 1'b0;
    else        toggle_meta <= ref_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
    end

  assign toggle = toggle_sync ^ toggle_last;

  // TIMEOUT
  assign lor_set = !toggle && !lor &&
                   (since_toggle == (short_limit ? LOCKED_LIMIT - 1 : SEARCH_LIMIT - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      since_toggle <= '0;
      lor          <= 1'b0;
    end else if (toggle) begin
      since_toggle <= '0;
      lor          <= 1'b0;
    end else begin
      if (since_toggle != '1) since_toggle <= since_toggle + 1'b1;
      if (lor_set) lor <= 1'b1;
    end

  // GATE
  // gate_q clears on the same edge that sets lor, and the AND with lock shuts the
  // gate on the edge that drops lock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gate_q <= 1'b0;
    else        gate_q <= lock && !lor_set && !lor;

  assign gate_en = gate_q && lock;

endmodule
