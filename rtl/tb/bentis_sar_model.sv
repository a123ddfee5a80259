// BENTIS SAR input model

`timescale 1ns / 1ps

// Samples are numbers. held is the number on the channel's hold capacitors,
// or -1 while the channel tracks. result is the number the SAR took when its
// switch opened, or -1 if the channel changed while the switch was closed.
// The switch closes SWITCH_DELAY after acquire rises, the least delay that
// the SAR's own driver must add.
module bentis_sar_model #(
  parameter real SWITCH_DELAY = 1.0
) (
  input  logic acquire,
  input  logic residue,
  input  int   held,
  output int   result,
  output int   shorts
);

  int first_held;

  initial begin
    result = -1;
    shorts = 0;
  end

  // count residue and acquire on at once, one step after either rises
  always @(posedge acquire or posedge residue) begin
    #0.001;
    if (acquire === 1'b1 && residue === 1'b1)
      shorts = shorts + 1;
  end

  // close the switch, then take the held sample when it opens
  always @(posedge acquire) begin
    first_held = -1;
    #(SWITCH_DELAY);
    if (acquire === 1'b1)
      first_held = held;
  end

  always @(negedge acquire)
    result = (held == first_held) ? held : -1;

endmodule
