`timescale 1ns/1ps
// sequencer for d_cosim: one input vector and one output vector, since vlnggen reorders ports
module tapox_seq_cosim (
  input  wire [17:0] ins,
  output wire [37:0] outs
);
  tapox_seq seq (
    .CLK(ins[17]), .RST_N(ins[16]), .EN(ins[15]), .RD(ins[14]), .A(ins[13:10]), .RANGE(ins[9]),
    .PGM(ins[8]), .DIN(ins[7:0]),
    .WL(outs[37:22]), .PRE(outs[21]), .CLE(outs[20]), .STB(outs[19]), .RANGE_Q(outs[18]), .FGP(outs[17]),
    .PD(outs[16:9]), .INHB(outs[8:1]), .BUSY(outs[0])
  );
endmodule
