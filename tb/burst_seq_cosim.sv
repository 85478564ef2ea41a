// burst_seq_cosim: the top module that ngspice's d_cosim runs in Icarus (simulation="ivlng").
//
// The shim takes the ports of the single top module in declaration order, one input vector and
// one output vector here (Verilator's vlnggen reorders separate ports), and maps the pins of the
// XSPICE instance onto each vector from its most significant bit: in the deck
//   adut [clk rst_n en burst_req] [bias_en inj_en tail_en ready] seq_model
// clk is ins[3] and bias_en is outs[3]. The shim's tick is Icarus's finest time precision
// (1 ps: this file's and the cell model's timescales).

`timescale 1ns / 1ps

module burst_seq_cosim (
    input  wire [3:0] ins,  // {clk, rst_n, en, burst_req}
    output wire [3:0] outs  // {bias_en, inj_en, tail_en, ready}
);

  burst_seq u_seq (
      .clk      (ins[3]),
      .rst_n    (ins[2]),
      .en       (ins[1]),
      .burst_req(ins[0]),
      .bias_en  (outs[3]),
      .inj_en   (outs[2]),
      .tail_en  (outs[1]),
      .ready    (outs[0])
  );

endmodule
