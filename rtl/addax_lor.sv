// Reference toggle synchroniser, loss-of-reference timer and the gate flop.
module addax_lor #(
  parameter int LOCKED_LIMIT = 4,   // clk cycles without a toggle in an attempt or in lock
  parameter int SEARCH_LIMIT = 16   // the ring can run at twice the lock rate before a band is chosen
) (
  input  logic clk,
  input  logic rst_n,
  input  logic \ref ,
  input  logic short_limit,         // attempt or lock: use LOCKED_LIMIT
  input  logic gate_open,           // locked now and on the next edge
  output logic toggle,              // one clk cycle per reference period, registered
  output logic lor,
  output logic lor_next,            // D input of lor, for outputs that must fall with it
  output logic gate_en
);

  logic       ref_toggle;
  logic       toggle_meta, toggle_sync, toggle_last;
  logic       edge_seen;
  logic [4:0] since_toggle;
  logic       lor_set;

  // REFERENCE DOMAIN
  always_ff @(posedge \ref or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;

  // SYNCHRONISER
  // In lock the reference edge lands on the rising clk edge, so the first stage
  // gets a whole period to resolve before the second samples it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      toggle      <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      toggle      <= toggle_sync ^ toggle_last;
    end

  assign edge_seen = toggle_sync ^ toggle_last;

  // TIMEOUT
  // The timer takes the edge a cycle before the registered toggle. The path is one
  // gate deep, and the cycle it saves is a tenth of the 50 ns gate budget.
  // The limit can shorten while the timer runs (a search that ends in an attempt), so
  // the timer is compared with at least and not exactly.
  assign lor_set  = !edge_seen && !lor &&
                    (since_toggle >= (short_limit ? 5'(LOCKED_LIMIT - 1) : 5'(SEARCH_LIMIT - 1)));
  assign lor_next = !edge_seen && (lor || lor_set);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      since_toggle <= '0;
      lor          <= 1'b0;
    end else begin
      lor <= lor_next;
      if (edge_seen)               since_toggle <= '0;
      else if (since_toggle != '1) since_toggle <= since_toggle + 1'b1;
    end

  // GATE
  // Cleared on the edge that sets lor and on the edge that leaves lock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gate_en <= 1'b0;
    else        gate_en <= gate_open && !lor_next;

endmodule
