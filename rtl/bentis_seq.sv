// BENTIS sequencer

`timescale 1ns / 1ps

module bentis_seq #(
  parameter int WAKE_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n_async,
  input  logic en,
  input  logic q,
  output logic rst_n,
  output logic bias_en,
  output logic tag,
  output logic conv0,
  output logic conv1,
  output logic acquire0,
  output logic acquire1,
  output logic residue0,
  output logic residue1
);

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES);

  logic reset_meta, reset_sync;
  logic en_meta, en_sync;
  logic [COUNT_BITS-1:0] wake_count;
  logic awake;
  logic run, q_sampled, sample_channel;
  logic residue_set0, residue_set1, residue_end0, residue_end1;

  // synchronise reset, asserted at once and released on a rising edge
  always_ff @(posedge clk or negedge rst_n_async)
    if (!rst_n_async) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end

  // synchronise enable
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  assign awake = (wake_count == COUNT_BITS'(WAKE_CYCLES - 1));

  // wake-up count, then release the core
  // bias_en drops one cycle after rst_n so that the buffers stay biased while
  // the last sample taken before reset is acquired by its SAR.
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      bias_en    <= 1'b0;
      wake_count <= '0;
      rst_n      <= 1'b0;
    end else begin
      bias_en <= en_sync | rst_n;
      if (!(en_sync && bias_en))
        wake_count <= '0;
      else if (!awake)
        wake_count <= wake_count + 1'b1;
      rst_n <= en_sync & bias_en & awake;
    end

  // follow the core's run and sample q
  // The core takes rst_n into its run flip-flop on the next falling edge, so
  // run here, one rising edge later, equals the core's run over the high phase
  // that starts at this edge. q changes just after falling edges and is
  // sampled on rising edges only, half a period away from its launch.
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      run            <= 1'b0;
      q_sampled      <= 1'b1;
      sample_channel <= 1'b0;
    end else begin
      run            <= rst_n;
      q_sampled      <= q;
      sample_channel <= ~q_sampled;
    end

  // acquire on the sampling edge, for one period
  // q_sampled names the channel that tracked in the high phase that this
  // falling edge ends. A sample counts only if the core ran through that phase
  // and rst_n did not cut it short. Each acquire is a flip-flop output with no
  // gate after it, so it cannot glitch.
  always_ff @(negedge clk or negedge reset_sync)
    if (!reset_sync) begin
      acquire0 <= 1'b0;
      acquire1 <= 1'b0;
    end else begin
      acquire0 <= run & rst_n & q_sampled;
      acquire1 <= run & rst_n & ~q_sampled;
    end

  // start residues half a period after each conversion starts
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      residue_set0 <= 1'b0;
      residue_set1 <= 1'b0;
    end else begin
      residue_set0 <= conv0;
      residue_set1 <= conv1;
    end

  // end residues and start conversions where each acquisition ends
  always_ff @(negedge clk or negedge reset_sync)
    if (!reset_sync) begin
      residue_end0 <= 1'b0;
      residue_end1 <= 1'b0;
      conv0        <= 1'b0;
      conv1        <= 1'b0;
      tag          <= 1'b0;
    end else begin
      residue_end0 <= residue_set0;
      residue_end1 <= residue_set1;
      conv0        <= acquire0 & rst_n;
      conv1        <= acquire1 & rst_n;
      if ((acquire0 | acquire1) & rst_n)
        tag <= sample_channel;
    end

  // residue phases
  // Each is a set flip-flop ANDed with the inverse of its end flip-flop, and
  // the two never change on the same edge, so the gate cannot glitch.
  assign residue0 = residue_set0 & ~residue_end0;
  assign residue1 = residue_set1 & ~residue_end1;

endmodule
