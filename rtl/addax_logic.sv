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
  output logic [3:0] gm,
  output logic       vt_pre,
  output logic       fcp_en,
  output logic       pfd_en,
  output logic       ss_en,
  output logic       wide,
  output logic       pfd_clr,
  output logic       gate_en,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail,
  output logic       cal,
  output logic       sweep_up,
  output logic       sweep_dn
);

  logic       toggle, lor_next, short_limit, gate_open;
  logic [1:0] far_sync, ssok_sync;
  logic       far_seen, ssok_seen;
  logic       search_start, search_walk, search_abort, search_done;
  logic       search_walking, search_calibrating, search_sweep_open;
  logic [5:0] search_band, search_other, search_trial, band_chosen;
  logic       cal_abort, cal_recount, cal_frames, cal_frames_open, cal_load;
  logic       cal_ready, cal_valid, cal_failed;
  logic [8:0] cal_count;
  logic [7:0] cal_changes;
  logic [3:0] gm_trim, override_code;
  logic       override_en;
  logic       handover_run, begin_fll, begin_hold;
  logic       handover_preset, handover_pump, handover_ss_en, handover_expired;
  logic       lockdet_enable, in_lock, lock_ok, loss;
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
    .gate_open   (gate_open),
    .toggle      (toggle),
    .lor         (lor),
    .lor_next    (lor_next),
    .gate_en     (gate_en)
  );

  addax_search u_search (
    .clk         (clk),
    .rst_n       (reset_n),
    .start       (search_start),
    .start_walk  (search_walk),
    .from_band   (band_chosen),
    .abort       (search_abort),
    .toggle      (toggle),
    .trial       (search_trial),
    .walking     (search_walking),
    .calibrating (search_calibrating),
    .sweep_open  (search_sweep_open),
    .done        (search_done),
    .band        (search_band),
    .other       (search_other)
  );

  addax_cal u_cal (
    .clk           (clk),
    .rst_n         (reset_n),
    .toggle        (toggle),
    .ssok_seen     (ssok_seen),
    .abort         (cal_abort),
    .window_sweep  (search_calibrating),
    .sweep_open    (search_sweep_open),
    .frames        (cal_frames),
    .frames_open   (cal_frames_open),
    .recount       (cal_recount),
    .band          (band_chosen),
    .load_code     (cal_load),
    .trim          (gm_trim),
    .override_en   (override_en),
    .override_code (override_code),
    .ready         (cal_ready),
    .valid         (cal_valid),
    .count         (cal_count),
    .changes       (cal_changes),
    .gm            (gm),
    .sweep_up      (sweep_up),
    .sweep_dn      (sweep_dn)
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
    .locked    (in_lock),
    .far_seen  (far_seen),
    .ssok_seen (ssok_seen),
    .toggle    (toggle),
    .lock_ok   (lock_ok),
    .loss      (loss)
  );

  addax_sequencer u_sequencer (
    .clk                (clk),
    .rst_n              (reset_n),
    .toggle             (toggle),
    .lor                (lor),
    .lor_next           (lor_next),
    .gate_en            (gate_en),
    .far_seen           (far_seen),
    .search_done        (search_done),
    .search_band        (search_band),
    .search_other       (search_other),
    .search_trial       (search_trial),
    .search_walking     (search_walking),
    .search_calibrating (search_calibrating),
    .search_start       (search_start),
    .search_walk        (search_walk),
    .search_abort       (search_abort),
    .cal_ready          (cal_ready),
    .cal_valid          (cal_valid),
    .cal_abort          (cal_abort),
    .cal_recount        (cal_recount),
    .cal_frames         (cal_frames),
    .cal_frames_open    (cal_frames_open),
    .cal_load           (cal_load),
    .handover_preset    (handover_preset),
    .handover_pump      (handover_pump),
    .handover_ss_en     (handover_ss_en),
    .handover_expired   (handover_expired),
    .handover_run       (handover_run),
    .begin_fll          (begin_fll),
    .begin_hold         (begin_hold),
    .lock_ok            (lock_ok),
    .loss               (loss),
    .lockdet_enable     (lockdet_enable),
    .in_lock            (in_lock),
    .band               (band),
    .band_chosen        (band_chosen),
    .vt_pre             (vt_pre),
    .fcp_en             (fcp_en),
    .pfd_en             (pfd_en),
    .ss_en              (ss_en),
    .wide               (wide),
    .pfd_clr            (pfd_clr),
    .lock               (lock),
    .cal_fail           (cal_fail),
    .cal                (cal),
    .short_limit        (short_limit),
    .gate_open          (gate_open),
    .cal_failed         (cal_failed),
    .status             (status)
  );

  addax_regs u_regs (
    .rst_n         (rst_n),
    .sck           (sck),
    .sdi           (sdi),
    .csb           (csb),
    .sdo           (sdo),
    .band          (band),
    .status        (status),
    .lock          (lock),
    .lor           (lor),
    .cal_fail      (cal_fail),
    .cal_failed    (cal_failed),
    .cal_valid     (cal_valid),
    .cal_count     (cal_count),
    .cal_changes   (cal_changes),
    .gm            (gm),
    .gm_trim       (gm_trim),
    .override_en   (override_en),
    .override_code (override_code)
  );

endmodule
