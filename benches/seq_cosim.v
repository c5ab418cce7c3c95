// sequencer for d_cosim: one input vector and one output vector, since vlnggen reorders
// ports, and at most 32 outputs, since d_cosim drops the rest; INHB is left out
module seq_cosim (
  input  wire [17:0] ins,
  output wire [30:0] outs
);
  wire [7:0] unused_inhb;
  tapox_seq seq (
    .CLK(ins[17]), .RST_N(ins[16]), .EN(ins[15]), .RD(ins[14]), .A(ins[13:10]), .RANGE(ins[9]),
    .PGM(ins[8]), .DIN(ins[7:0]),
    .WL(outs[30:15]), .PRE(outs[14]), .CLE(outs[13]), .STB(outs[12]), .RANGE_Q(outs[11]), .FGP(outs[10]),
    .PD(outs[9:2]), .INHB(unused_inhb), .BUSY(outs[1]), .SETTLE(outs[0])
  );
endmodule
