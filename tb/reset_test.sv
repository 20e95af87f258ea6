// Reset test: every output of addax_logic must be known once reset has been applied.
`timescale 1ns / 1ps
module reset_test;

  logic       clk = 1'b0, rst_n = 1'b1, ref_in = 1'b0, far = 1'b0, ssok = 1'b0;
  logic       sck = 1'b0, sdi = 1'b0, csb = 1'b1;
  logic       sdo, vt_pre, fcp_en, pfd_en, ss_en, wide, pfd_clr, gate_en, lock, lor, cal_fail;
  logic       cal, sweep_up, sweep_dn;
  logic [5:0] band;
  logic [3:0] gm;
  logic [23:0] outputs, unknown;

  addax_logic dut (
    .clk (clk), .rst_n (rst_n), .\ref (ref_in), .far (far), .ssok (ssok),
    .sck (sck), .sdi (sdi), .csb (csb), .sdo (sdo),
    .band (band), .gm (gm), .vt_pre (vt_pre), .fcp_en (fcp_en), .pfd_en (pfd_en), .ss_en (ss_en),
    .wide (wide), .pfd_clr (pfd_clr), .gate_en (gate_en), .lock (lock), .lor (lor), .cal_fail (cal_fail),
    .cal (cal), .sweep_up (sweep_up), .sweep_dn (sweep_dn)
  );

  always #2.5 clk = ~clk;
  always #5.0 ref_in = ~ref_in;

  assign outputs = {sdo, band, gm, vt_pre, fcp_en, pfd_en, ss_en, wide, pfd_clr, gate_en, lock, lor, cal_fail,
                    cal, sweep_up, sweep_dn};

  // An output counts as unknown if any bit is x or z at any sample.
  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    unknown = '0;

    // asynchronous assertion, with clk running
    #7.3 rst_n = 1'b0;
    #0.1 sample();
    repeat (4) @(posedge clk) #0.1 sample();

    // synchronous release
    rst_n = 1'b1;
    repeat (64) @(negedge clk) sample();

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("outputs_checked = %0d", $bits(outputs));
    $finish;
  end

endmodule
