// BENTIS sequencer testbench

`timescale 1ns / 1ps

module bentis_seq_tb;

  localparam real PERIOD = 10.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real STROBE = 1.0;
  localparam real EDGE = 0.01;
  localparam real SWITCH_DELAY = 1.0;
  localparam real WAKE_TIME = 80.0;
  localparam int  MIN_CONVERSIONS = 400;
  localparam int  MIN_RELEASES = 10;
  localparam int  SHOWN = 30;

  logic clk = 1'b0;
  logic rst_n_async;
  logic en;

  logic q, core_run, trk0, trk1;
  logic rst_n, bias_en, tag, conv0, conv1, acquire0, acquire1, residue0, residue1;

  wire [1:0] trk     = {trk1, trk0};
  wire [1:0] conv    = {conv1, conv0};
  wire [1:0] acquire = {acquire1, acquire0};
  wire [1:0] residue = {residue1, residue0};
  wire [8:0] outputs = {rst_n, bias_en, tag, conv0, conv1, acquire0, acquire1, residue0, residue1};

  int  checks = 0;
  int  failures = 0;
  int  sample_count = 0;
  int  sample_channel [0:65535];
  int  last_converted = -1;
  int  conversions = 0;
  int  releases = 0;
  bit  first_sample_due = 1'b0;
  bit  first_conv_due = 1'b0;
  bit  reset_applied = 1'b0;
  bit  run_copy = 1'b0;
  real last_rise = -100.0;
  real last_fall = -100.0;
  real async_reset_time = 0.0;
  real async_release_time = 0.0;
  real en_change_time = 0.0;
  real bias_rise_time = 0.0;
  real phases [0:7] = '{0.4, 1.7, 3.3, 4.6, 5.4, 6.9, 8.2, 9.6};

  bentis_seq dut (
    .clk, .rst_n_async, .en, .q,
    .rst_n, .bias_en, .tag, .conv0, .conv1, .acquire0, .acquire1, .residue0, .residue1
  );

  bentis_clkgen_model clkgen (.clk, .rst_n, .q, .run(core_run), .trk0, .trk1);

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

  function automatic bit near(input real a, input real b);
    return (a - b < EDGE) && (b - a < EDGE);
  endfunction

  // clock edges and input history
  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(en) en_change_time = $realtime;
  always @(negedge rst_n_async) begin
    async_reset_time = $realtime;
    reset_applied = 1'b1;
  end
  always @(posedge rst_n_async) async_release_time = $realtime;

  // own copy of the core's run, one rising edge after rst_n
  always @(posedge clk or negedge rst_n_async)
    if (rst_n_async !== 1'b1)
      run_copy <= 1'b0;
    else
      run_copy <= rst_n;

  // release after the wake-up time, on a rising edge
  always @(posedge bias_en) bias_rise_time = $realtime;

  always @(posedge rst_n) begin
    check(clk === 1'b1 && near($realtime, last_rise), "rst_n released off a rising clk edge");
    check(bias_en === 1'b1 && $realtime - bias_rise_time >= WAKE_TIME - EDGE,
          $sformatf("rst_n released %0.1f ns after bias_en, within the %0.1f ns wake-up count",
                    $realtime - bias_rise_time, WAKE_TIME));
    first_sample_due = 1'b1;
    first_conv_due = 1'b1;
    last_converted = -1;
    releases = releases + 1;
  end

  // conversions change only on falling edges
  always @(conv)
    if (rst_n_async === 1'b1 && reset_applied)
      check(clk === 1'b0 && near($realtime, last_fall), "conv changed off a falling clk edge");

  // tag changes only where a conversion starts
  always @(tag)
    if (rst_n_async === 1'b1 && reset_applied) begin
      #(EDGE / 2.0);
      check(clk === 1'b0 && near($realtime, last_fall + EDGE / 2.0) && (conv0 | conv1) === 1'b1
            && run_copy === 1'b1, "tag changed with no conversion starting");
    end

  // every output, every strobe
  always @(posedge clk or negedge clk) begin
    #(STROBE);
    if (reset_applied) begin
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
      check(run_copy === 1'b1 || (conv0 === 1'b0 && conv1 === 1'b0), "conv while run is low");
      check(rst_n !== 1'b1 || bias_en === 1'b1, "rst_n high while bias_en is low");
      if (rst_n_async === 1'b0)
        check(rst_n === 1'b0, "rst_n high while rst_n_async is low");
      if (clk === 1'b1 && $realtime - en_change_time > 4 * PERIOD
          && $realtime - async_release_time > 7 * PERIOD && rst_n_async === 1'b1)
        check(bias_en === en || (en === 1'b0 && rst_n === 1'b1), "bias_en does not follow en");
    end
  end

  // per channel
  for (genvar k = 0; k < 2; k++) begin : channel
    int  held = -1;
    int  result;
    int  shorts;
    int  sample_number = -1;
    real track_start = -100.0;
    real sample_time = -100.0;
    real conv_time = -100.0;
    bit  expect_acquire, expect_residue, expect_conv;

    bentis_sar_model #(.SWITCH_DELAY(SWITCH_DELAY)) sar (
      .acquire(acquire[k]), .residue(residue[k]), .held, .result, .shorts
    );

    // track and hold
    always @(posedge trk[k]) begin
      track_start = $realtime;
      held = -1;
    end

    // sampling edge: a whole high phase of tracking ended by the falling edge
    always @(negedge trk[k])
      if (clk === 1'b0 && $realtime - track_start > HALF - EDGE) begin
        sample_count = sample_count + 1;
        sample_channel[sample_count] = k;
        held = sample_count;
        sample_number = sample_count;
        sample_time = $realtime;
        if (first_sample_due) begin
          check(k == 0, "first sample after release taken by channel 1");
          first_sample_due = 1'b0;
        end
      end

    // SAR switch edges
    // The residue of the last conversion ends on the falling edge where the
    // next acquisition starts, so both are compared one step after that edge.
    always @(posedge acquire[k]) begin
      check(clk === 1'b0 && near($realtime, sample_time),
            $sformatf("acquire%0d rose %0.3f ns after its channel's sampling edge",
                      k, $realtime - sample_time));
      check(trk[k] === 1'b0 && held > 0, $sformatf("acquire%0d rose on a channel with no held sample", k));
      #(EDGE / 10.0);
      check(residue[k] !== 1'b1, $sformatf("acquire%0d rose during residue%0d", k, k));
    end

    always @(negedge acquire[k])
      if (rst_n_async === 1'b1 && reset_applied)
        check(clk === 1'b0 && near($realtime, sample_time + PERIOD),
              $sformatf("acquire%0d opened %0.3f ns after its channel's sampling edge",
                        k, $realtime - sample_time));

    always @(posedge residue[k])
      check(acquire[k] !== 1'b1 && conv[k] === 1'b1,
            $sformatf("residue%0d with acquire%0d closed or no conversion", k, k));

    // after each rising edge
    always @(posedge clk) begin
      #(STROBE);
      expect_acquire = near(sample_time, last_rise - HALF) && async_reset_time < sample_time;
      expect_residue = near(conv_time, last_rise - HALF) && async_reset_time < conv_time;
      if (reset_applied) begin
        check(acquire[k] === expect_acquire, $sformatf("acquire%0d is %b", k, acquire[k]));
        check(residue[k] === expect_residue, $sformatf("residue%0d is %b", k, residue[k]));
      end
    end

    // after each falling edge
    always @(negedge clk) begin
      #(STROBE);
      expect_acquire = near(sample_time, last_fall) && async_reset_time < sample_time;
      expect_conv = near(sample_time, last_fall - PERIOD) && async_reset_time < sample_time
                    && rst_n === 1'b1;
      if (reset_applied) begin
        check(acquire[k] === expect_acquire, $sformatf("acquire%0d is %b", k, acquire[k]));
        check(residue[k] === 1'b0, $sformatf("residue%0d on after a falling edge", k));
        check(conv[k] === expect_conv, $sformatf("conv%0d is %b", k, conv[k]));
      end

      // build the record
      if (conv[k] === 1'b1) begin
        conv_time = last_fall;
        conversions = conversions + 1;
        check(tag === k[0], $sformatf("tag %b with conv%0d", tag, k));
        check(result == sample_number && sample_channel[result] == k,
              $sformatf("SAR %0d took sample %0d, channel %0d took sample %0d",
                        k, result, k, sample_number));
        check(last_converted < 0 || result == last_converted + 1,
              $sformatf("sample %0d follows sample %0d in the record", result, last_converted));
        last_converted = result;
        if (first_conv_due) begin
          check(k == 0, "first conversion after release is conv1");
          first_conv_due = 1'b0;
        end
      end
    end
  end

  // stimulus
  initial begin
    rst_n_async = 1'bx;
    en = 1'b0;
    #2.0 rst_n_async = 1'b0;
    #41.3 rst_n_async = 1'b1;
    #17.9 en = 1'b1;
    #1500.0;

    // drop enable long enough to reach the core
    $display("logic: enable dropped at %0.1f ns", $realtime);
    en = 1'b0;
    #83.7 en = 1'b1;
    #1200.0;

    // drop enable for less than a cycle
    $display("logic: short enable drop at %0.1f ns", $realtime);
    en = 1'b0;
    #7.2 en = 1'b1;
    #1200.0;

    // assert reset at eight phases of the clock
    for (int i = 0; i < 8; i++) begin
      @(posedge clk);
      #(phases[i]);
      $display("logic: reset at %0.1f ns after a rising edge", phases[i]);
      rst_n_async = 1'b0;
      #23.3 rst_n_async = 1'b1;
      #900.0;
    end

    // disable and stop
    en = 1'b0;
    #300.0;

    check(conversions >= MIN_CONVERSIONS, $sformatf("only %0d conversions", conversions));
    check(releases >= MIN_RELEASES, $sformatf("only %0d releases", releases));
    check(channel[0].shorts == 0 && channel[1].shorts == 0, "acquire and residue overlapped");
    $display("logic: bentis_seq_tb ran %0d checks over %0d conversions and %0d releases, %0d failed",
             checks, conversions, releases, failures);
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
