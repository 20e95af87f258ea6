// Addax loop logic, clocked by the ring divided by 16.
module addax_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       \ref ,
  input  logic       far,
  input  logic       ssok,
  input  logic       sck,
  input  logic       sdi,
  input  logic       csb,
  output logic       sdo,
  output logic [5:0] band,
  output logic [2:0] gm,
  output logic       vt_pre,
  output logic       fcp_en,
  output logic       pfd_en,
  output logic       ss_en,
  output logic       wide,
  output logic       pfd_clr,
  output logic       gate_en,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
);

  logic       toggle, short_limit;
  logic [1:0] far_sync, ssok_sync;
  logic       far_seen, ssok_seen;
  logic       search_start, search_walk, search_abort, search_done;
  logic [5:0] search_band, search_other, search_trial;
  logic       handover_run, begin_fll, begin_hold;
  logic       handover_preset, handover_pump, handover_ss_en, handover_expired;
  logic       lockdet_enable, lock_ok, loss;
  logic [2:0] status;
  logic [1:0] reset_sync;
  logic       reset_n;                  // asserted at once, released on clk

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      far_sync  <= 2'b00;
      ssok_sync <= 2'b00;
    end else begin
      far_sync  <= {far_sync[0], far};
      ssok_sync <= {ssok_sync[0], ssok};
    end

  assign far_seen  = far_sync[1];
  assign ssok_seen = ssok_sync[1];

  // BLOCKS
  addax_lor u_lor (
    .clk         (clk),
    .rst_n       (reset_n),
    .\ref        (\ref ),
    .short_limit (short_limit),
    .lock        (lock),
    .toggle      (toggle),
    .lor         (lor),
    .gate_en     (gate_en)
  );

  addax_search u_search (
    .clk        (clk),
    .rst_n      (reset_n),
    .start      (search_start),
    .start_walk (search_walk),
    .from_band  (band),
    .abort      (search_abort),
    .toggle     (toggle),
    .trial      (search_trial),
    .done       (search_done),
    .band       (search_band),
    .other      (search_other)
  );

  addax_handover u_handover (
    .clk        (clk),
    .rst_n      (reset_n),
    .run        (handover_run),
    .begin_fll  (begin_fll),
    .begin_hold (begin_hold),
    .far_seen   (far_seen),
    .toggle     (toggle),
    .preset     (handover_preset),
    .pump       (handover_pump),
    .ss_en      (handover_ss_en),
    .expired    (handover_expired)
  );

  addax_lockdet u_lockdet (
    .clk       (clk),
    .rst_n     (reset_n),
    .enable    (lockdet_enable),
    .locked    (lock),
    .far_seen  (far_seen),
    .ssok_seen (ssok_seen),
    .toggle    (toggle),
    .lock_ok   (lock_ok),
    .loss      (loss)
  );

  addax_sequencer u_sequencer (
    .clk              (clk),
    .rst_n            (reset_n),
    .toggle           (toggle),
    .lor              (lor),
    .gate_en          (gate_en),
    .far_seen         (far_seen),
    .search_done      (search_done),
    .search_band      (search_band),
    .search_other     (search_other),
    .search_trial     (search_trial),
    .search_start     (search_start),
    .search_walk      (search_walk),
    .search_abort     (search_abort),
    .handover_preset  (handover_preset),
    .handover_pump    (handover_pump),
    .handover_ss_en   (handover_ss_en),
    .handover_expired (handover_expired),
    .handover_run     (handover_run),
    .begin_fll        (begin_fll),
    .begin_hold       (begin_hold),
    .lock_ok          (lock_ok),
    .loss             (loss),
    .lockdet_enable   (lockdet_enable),
    .band             (band),
    .vt_pre           (vt_pre),
    .fcp_en           (fcp_en),
    .pfd_en           (pfd_en),
    .ss_en            (ss_en),
    .wide             (wide),
    .pfd_clr          (pfd_clr),
    .lock             (lock),
    .cal_fail         (cal_fail),
    .short_limit      (short_limit),
    .status           (status)
  );

  addax_regs u_regs (
    .rst_n    (rst_n),
    .sck      (sck),
    .sdi      (sdi),
    .csb      (csb),
    .sdo      (sdo),
    .band     (band),
    .status   (status),
    .lock     (lock),
    .lor      (lor),
    .cal_fail (cal_fail),
    .gm       (gm)
  );

endmodule
