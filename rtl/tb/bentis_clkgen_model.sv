// BENTIS clock generator model

`timescale 1ns / 1ps

module bentis_clkgen_model #(
  parameter real Q_DELAY = 0.4
) (
  input  logic clk,
  input  logic rst_n,
  output logic q,
  output logic run,
  output logic trk0,
  output logic trk1
);

  // power up unknown, as the divider does
  initial begin
    q   = 1'bx;
    run = 1'bx;
  end

  // run and divider on the delayed falling edge, held at q = 1 while run is low
  always @(negedge clk) begin
    run <= #(Q_DELAY) rst_n;
    q   <= #(Q_DELAY) ~(run & q);
  end

  // track phases, cleared at once by rst_n
  assign trk0 = clk & rst_n & run & q;
  assign trk1 = clk & rst_n & run & ~q;

endmodule
