// d_cosim top module of burst_seq (doc/design.md, Burst sequencer).

`timescale 1ns / 1ps

module burst_seq_cosim (
    input  wire [4:0] ins,  // {clk, rst_n, en, burst_req, carrier}
    output wire [3:0] outs  // {bias_en, inj_en, tail_en, ready}
);

  burst_seq u_seq (
      .clk      (ins[4]),
      .rst_n    (ins[3]),
      .en       (ins[2]),
      .burst_req(ins[1]),
      .carrier  (ins[0]),
      .bias_en  (outs[3]),
      .inj_en   (outs[2]),
      .tail_en  (outs[1]),
      .ready    (outs[0])
  );

endmodule
