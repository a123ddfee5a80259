// BENTIS sequencer reset test

`timescale 1ns / 1ps

module bentis_seq_reset_tb;

  localparam real HALF = 5.0;
  localparam real POLL = 0.25;
  localparam real SETTLE = 0.1;
  localparam int  MIN_CHECKS = 5000;
  localparam int  SHOWN = 30;

  logic clk = 1'b0;
  logic rst_n_async;
  logic en;
  logic q_unknown;
  logic q_model, q, core_run, trk0, trk1;
  logic rst_n, bias_en, tag, conv0, conv1, acquire0, acquire1, residue0, residue1;

  wire [8:0] outputs = {rst_n, bias_en, tag, conv0, conv1, acquire0, acquire1, residue0, residue1};

  int  checks = 0;
  int  failures = 0;
  int  conversions = 0;
  bit  reset_applied = 1'b0;
  real reset_time = 0.0;

  // q is unknown at power-up and can be forced unknown again during reset
  assign q = q_unknown ? 1'bx : q_model;

  bentis_seq dut (
    .clk, .rst_n_async, .en, .q,
    .rst_n, .bias_en, .tag, .conv0, .conv1, .acquire0, .acquire1, .residue0, .residue1
  );

  bentis_clkgen_model clkgen (.clk, .rst_n, .q(q_model), .run(core_run), .trk0, .trk1);

  always #(HALF) clk = ~clk;

  // count one check
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= SHOWN)
        $display("logic: FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  always @(negedge rst_n_async) begin
    reset_applied = 1'b1;
    reset_time = $realtime;
  end

  always @(posedge conv0 or posedge conv1) conversions = conversions + 1;

  // poll every output
  always begin
    #(POLL);
    if (reset_applied && $realtime - reset_time >= SETTLE)
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
  end

  // catch a short unknown between polls
  always @(outputs)
    if (reset_applied && $realtime - reset_time >= SETTLE)
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));

  // stimulus
  initial begin
    rst_n_async = 1'bx;
    en = 1'bx;
    q_unknown = 1'b1;
    #12.3;

    // reset with enable and q unknown
    $display("logic: reset applied at %0.1f ns with en and q unknown", $realtime);
    rst_n_async = 1'b0;
    #31.0 en = 1'b0;
    #29.8 q_unknown = 1'b0;
    #14.1 rst_n_async = 1'b1;
    #22.6 en = 1'b1;
    #800.0;

    // reset mid-run, unknown inputs while it is held
    $display("logic: reset mid-run at %0.1f ns", $realtime);
    #3.3 rst_n_async = 1'b0;
    en = 1'bx;
    q_unknown = 1'b1;
    #45.0 en = 1'b1;
    q_unknown = 1'b0;
    #21.7 rst_n_async = 1'b1;
    #700.0;

    // enable off, then reset
    en = 1'b0;
    #100.0 rst_n_async = 1'b0;
    #50.0;

    check(checks >= MIN_CHECKS, $sformatf("only %0d checks", checks));
    check(conversions > 0, "no conversion after reset");
    $display("logic: bentis_seq_reset_tb ran %0d checks over %0d conversions, %0d failed",
             checks, conversions, failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #100000.0;
    $display("logic: time-out");
    $finish;
  end

endmodule
