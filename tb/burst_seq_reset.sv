// Reset test of burst_seq: every input combination, RTL and synthesised netlist (doc/design.md, Burst sequencer).

`timescale 1ns / 1ps

module burst_seq_reset;

  localparam real T = 31.25;  // 32 MHz
  localparam int NN = 320;  // carrier a net: clk 5 ways, en, burst_req and carrier 4 ways each
  localparam int NC = NN + 80;  // then carrier a variable at 0: clk 5 ways, en and burst_req 4 ways

  // value codes: 0, 1, x, z, and the running clock
  localparam int V0 = 0, V1 = 1, VX = 2, VZ = 3, VRUN = 4;
  function automatic string name(input int v);
    case (v)
      V0: name = "0";
      V1: name = "1";
      VX: name = "x";
      VZ: name = "z";
      default: name = "running";
    endcase
  endfunction

  function automatic logic level(input int v);
    case (v)
      V0: level = 1'b0;
      V1: level = 1'b1;
      VX: level = 1'bx;
      default: level = 1'bz;
    endcase
  endfunction

  logic clk_run;
  initial clk_run = 1'b0;
  always #(T / 2) clk_run = ~clk_run;

  logic rst_n;
  logic released;  // running clock, en and burst_req low, carrier as before
  logic en_after;  // en once released: the clock runs, no request

  logic [7:0] q[NC];  // {rtl, gates} x {bias_en, inj_en, tail_en, ready}

  // carrier held at 0 from before time zero: no edge at or after it
  logic carrier_held = 1'b0;

  for (genvar k = 0; k < NC; k++) begin : g_case
    localparam int J = (k < NN) ? k : (k - NN) * 4;  // variable cases: the net code of carrier 0
    localparam int CV = (J / 64 == 0) ? VRUN : J / 64 - 1;
    localparam int EV = (J / 16) % 4;
    localparam int RV = (J / 4) % 4;
    localparam int AV = J % 4;

    wire clk = released || CV == VRUN ? clk_run : level(CV);
    wire en = released ? en_after : level(EV);
    wire burst_req = released ? 1'b0 : level(RV);

    if (k < NN) begin : g_net
      wire carrier = level(AV);  // held through reset and after
      burst_seq_reset_pair u_pair (
          .clk(clk),
          .rst_n(rst_n),
          .en(en),
          .burst_req(burst_req),
          .carrier(carrier),
          .q(q[k])
      );
    end else begin : g_var
      burst_seq_reset_pair u_pair (
          .clk(clk),
          .rst_n(rst_n),
          .en(en),
          .burst_req(burst_req),
          .carrier(carrier_held),
          .q(q[k])
      );
    end
  end

  function automatic string out(input int i);
    case (i % 4)
      0: out = "ready";
      1: out = "tail_en";
      2: out = "inj_en";
      default: out = "bias_en";
    endcase
  endfunction

  function automatic string inputs(input int k);
    int j;
    j = (k < NN) ? k : (k - NN) * 4;
    inputs = $sformatf("clk %s, en %s, burst_req %s, carrier %s", name(j / 64 == 0 ? VRUN : j / 64 - 1),
                       name((j / 16) % 4), name((j / 4) % 4), name(j % 4));
    if (k >= NN) inputs = {inputs, " (a variable, no edge)"};
  endfunction
  logic [7:0] bad_x[NC], bad_1[NC];  // each output counted once
  int unknown = 0, high = 0, entered_x = 0;

  task automatic look(input string at);
    for (int k = 0; k < NC; k++) begin
      for (int i = 0; i < 8; i++) begin
        if (q[k][i] !== 1'b0 && q[k][i] !== 1'b1 && !bad_x[k][i]) begin
          bad_x[k][i] = 1'b1;
          unknown++;
          $display("reset: %s: %s %s unknown (%b), %s", inputs(k), i > 3 ? "rtl" : "gates",
                   out(i), q[k][i], at);
        end
        if (q[k][i] === 1'b1 && !bad_1[k][i]) begin
          bad_1[k][i] = 1'b1;
          high++;
          $display("reset: %s: %s %s high, %s", inputs(k), i > 3 ? "rtl" : "gates", out(i), at);
        end
      end
    end
  endtask

  initial begin
    rst_n = 1'b1;
    released = 1'b0;
    en_after = 1'b0;
    for (int k = 0; k < NC; k++) begin
      bad_x[k] = '0;
      bad_1[k] = '0;
    end
    // power-up: every flop unknown
    #1;
    for (int k = 0; k < NC; k++) if (q[k] === 8'bx) entered_x++;
    // reset with the inputs under test, before any clock edge
    #1 rst_n = 1'b0;
    #1 look("1 ns into reset");
    repeat (4) begin
      #(T);
      look("in reset");
    end
    // released on the running clock, en and burst_req low, carrier still as under test
    @(posedge clk_run);
    released = 1'b1;
    @(negedge clk_run);
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk_run);
      look("after release");
    end
    // en high with no request: the carrier's synchroniser clocked, its unknowns kept from the outputs
    en_after = 1'b1;
    repeat (8) begin
      @(negedge clk_run);
      look("en high, no request");
    end
    $display("reset: %0d cases (%0d with the carrier a net, %0d with it a variable held at 0), RTL and netlist; %0d entered with every output unknown",
             NC, NN, NC - NN, entered_x);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_high_outputs = %0d", high);
    $finish;
  end

endmodule

// RTL and synthesised netlist, side by side
module burst_seq_reset_pair (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       burst_req,
    input  logic       carrier,
    output logic [7:0] q          // {rtl, gates} x {bias_en, inj_en, tail_en, ready}
);

  burst_seq u_rtl (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .burst_req(burst_req),
      .carrier(carrier),
      .bias_en(q[7]),
      .inj_en(q[6]),
      .tail_en(q[5]),
      .ready(q[4])
  );

  burst_seq_gates u_gates (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .burst_req(burst_req),
      .carrier(carrier),
      .bias_en(q[3]),
      .inj_en(q[2]),
      .tail_en(q[1]),
      .ready(q[0])
  );

endmodule
