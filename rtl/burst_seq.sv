// Wake-up sequencer of purl-lock (doc/design.md, Burst sequencer).

`timescale 1ns / 1ps

module burst_seq #(
    parameter int N_BIAS = 6,  // bias settling, 188 ns
    parameter int N_INJ  = 1,  // injection on, 31 ns
    parameter int N_TAIL = 3   // lock within 1 dB, 94 ns
) (
    input  logic clk,        // free 32 MHz clock
    input  logic rst_n,      // async reset, active low
    input  logic en,         // async; low: power-down
    input  logic burst_req,  // async burst request
    input  logic carrier,    // async, carrier detector
    output logic bias_en,
    output logic inj_en,
    output logic tail_en,
    output logic ready       // falls with the detector
);

  // each delay one count or more
  if (N_BIAS < 1 || N_INJ < 1 || N_TAIL < 1) begin : g_bad_delay
    $error("burst_seq: N_BIAS, N_INJ and N_TAIL must each be at least 1");
  end
  localparam int NMAX = (N_BIAS > N_INJ) ? ((N_BIAS > N_TAIL) ? N_BIAS : N_TAIL)
                                         : ((N_INJ > N_TAIL) ? N_INJ : N_TAIL);
  localparam int CW = $clog2(NMAX + 1);

  // kit clock gate: stopped with en low and all flops idle
  logic busy, gate, gclk;
  logic en_s1, en_s2, req_s1, req_s2, car_s1, car_s2;
  logic rdy;  // ready as a state: the thermometer's fourth step
  assign busy = bias_en | inj_en | tail_en | rdy;  // any enable high
  assign gate = en | en_s1 | en_s2 | busy;  // en: the only pin

  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(gate)
  );

  // synchronisers, gated clock
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s2  <= 1'b0;
      req_s1 <= 1'b0;
      req_s2 <= 1'b0;
    end else begin
      en_s1  <= en;  // may go metastable
      en_s2  <= en_s1;
      req_s1 <= burst_req;
      req_s2 <= req_s1;
    end
  end

  // carrier synchroniser: cleared by the detector's fall, set through both flops
  logic car_n;  // reset, or the detector low
  always_comb car_n = rst_n & carrier;  // runs at time zero: a low from power-up clears

  always_ff @(posedge gclk or negedge car_n) begin
    if (!car_n) begin
      car_s1 <= 1'b0;
      car_s2 <= 1'b0;
    end else begin
      car_s1 <= carrier;  // may go metastable
      car_s2 <= car_s1;
    end
  end

  logic go, lit;  // request seen, carrier seen
  assign go  = en_s2 & req_s2;
  assign lit = car_s2;

  // state, gated clock
  logic [CW-1:0] cnt, cnt_n;  // counts left at step
  logic [2:0] s, s_n;  // enables high, 0 to 4

  // delay waited at step k
  function automatic logic [CW-1:0] wait_at(input logic [2:0] k);
    case (k)
      3'd1:    wait_at = CW'(N_BIAS);
      3'd2:    wait_at = CW'(N_INJ);
      3'd3:    wait_at = CW'(N_TAIL);
      default: wait_at = '0;  // idle and ready: none
    endcase
  endfunction

  always_comb begin
    if (!bias_en) s = 3'd0;
    else if (!inj_en) s = 3'd1;
    else if (!tail_en) s = 3'd2;
    else if (!rdy) s = 3'd3;
    else s = 3'd4;
  end

  always_comb begin
    s_n   = s;
    cnt_n = cnt;
    if (!go || (s >= 3'd3 && !lit)) begin
      // step back, one a count; tail and ready need the carrier seen
      if (s != 3'd0) s_n = s - 3'd1;
      cnt_n = wait_at(s_n);
    end else if (s == 3'd0) begin
      s_n   = 3'd1;  // bias_en at once
      cnt_n = wait_at(3'd1) - CW'(1);  // inj_en after N_BIAS
    end else if (s == 3'd2 && !lit) begin
      s_n = 3'd2;  // no carrier: hold at bias + injection
    end else if (s != 3'd4) begin
      if (cnt == '0) begin
        s_n   = s + 3'd1;
        cnt_n = (s_n == 3'd4) ? '0 : wait_at(s_n) - CW'(1);
      end else begin
        cnt_n = cnt - CW'(1);
      end
    end else begin
      cnt_n = '0;  // ready: hold
    end
    // at bias + injection with no carrier seen, the tail's whole delay is left
    if (go && s_n == 3'd2 && !lit) cnt_n = wait_at(3'd2);
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      inj_en  <= 1'b0;
      tail_en <= 1'b0;
      rdy     <= 1'b0;
      cnt     <= '0;
    end else begin
      bias_en <= (s_n >= 3'd1);
      inj_en  <= (s_n >= 3'd2);
      tail_en <= (s_n >= 3'd3);
      rdy     <= (s_n >= 3'd4);
      cnt     <= cnt_n;
    end
  end

  // ready pin: rdy's copy, cleared with the carrier synchroniser
  always_ff @(posedge gclk or negedge car_n) begin
    if (!car_n) ready <= 1'b0;
    else ready <= (s_n >= 3'd4);
  end

endmodule
