// Maazo control for ngspice

`timescale 1ns / 1ps

// Split the outputs into 15-bit ports, because a wider port made d_cosim hang
// once any of its bits 16 to 31 changed.
module maazo_cosim (
  input  wire [2:0]  inputs,         // {decision, rst_n, clk}
  output wire [14:0] outputs_high,
  output wire [14:0] outputs_middle,
  output wire [14:0] outputs_low
);

  logic        track, top_reset, strobe, amplify, fia_reset, zero, share1, share2, read, clear, valid;
  logic [4:0]  coarse_up, coarse_down;
  logic [5:0]  fine_up, fine_down;
  logic [11:0] code;

  maazo_control control (
    .clk(inputs[0]), .rst_n(inputs[1]), .decision(inputs[2]),
    .track, .top_reset, .strobe, .coarse_up, .coarse_down, .fine_up, .fine_down,
    .amplify, .fia_reset, .zero, .share1, .share2, .read, .clear, .code, .valid
  );

  // Pack in the order of the node list in core/maazo_control.spice
  assign {outputs_high, outputs_middle, outputs_low} =
    {valid, code, clear, read, share2, share1, zero, fia_reset, amplify,
     fine_down, fine_up, coarse_down, coarse_up, strobe, top_reset, track};

endmodule
