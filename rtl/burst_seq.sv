// burst_seq: wake-up sequencer of purl-lock, on the 32 MHz clock (31.25 ns a count).
//
// Forward (en and burst_req both seen high): bias_en, then inj_en N_BIAS counts later, tail_en
// N_INJ counts after that, ready N_TAIL counts after that.
// Step back (en or burst_req seen low, from any state, mid-sequence included): ready, tail_en,
// inj_en, bias_en drop in that order, one count apart.
// A request seen during the step-back goes forward again from the present step: each enable that
// was dropped is raised again after its counted delay (the one that precedes it in the forward
// order), counted from the count at which the request is seen. Enables still high are kept.
//
// The outputs are the state: a thermometer code bias_en <= inj_en <= tail_en <= ready, of which
// one flop changes per count, so tail_en is never high while inj_en is low, in any state or
// transition; the next state is decoded from the run of ones starting at bias_en, so even an
// unreachable code returns to a thermometer code in one count.
//
// Latency, counts of clk from the burst_req edge (edge E1 is the first clock after it):
//   req_s1 at E1, req_s2 at E2, go seen and bias_en at E3   (2 to 3 counts: synchroniser and ICG)
//   inj_en  at E3 + N_BIAS        = E9    (8 to 9 counts)
//   tail_en at E9 + N_INJ         = E10   (9 to 10 counts)
//   ready   at E10 + N_TAIL       = E13   (12 to 13 counts, <= 406.25 ns)
// A re-request during the step-back is seen at E3 as well, with at most N_BIAS + N_INJ + N_TAIL
// = 10 counts of delay left, so ready comes at most 13 counts after any burst_req edge.
//
// Clock gating: the state (the four outputs and the counter, 7 flops) runs on gclk from the kit's
// clock gate sg13g2_lgcp_1, enabled while a request is seen or any enable is high. Idle, the gated
// clock stops (en low, power-down; also en high with no request). Only the two synchronisers
// (4 flops) and the ICG's latch stay on the free clock: they must see en and burst_req rise. Their
// clock-pin current is part of the power-down current (named in the datasheet from the flow's
// power report). The ICG's GATE comes only from synchronised flops, never from the pins: an
// asynchronous GATE could violate the latch's setup at the clock's rising edge and cut a runt
// pulse on gclk. go and the state flops change just after a rising edge, while the latch is
// closed (CLK high), so gclk has no glitch; the request seen after E2 opens the latch during the
// low phase before E3, and the state sees its first gated edge at E3, the same edge as without
// gating: the gate costs no count.
//
// Reset: rst_n (active low) clears every flop asynchronously, outputs included. Its release needs
// no synchroniser: with all flops at 0, GATE is 0 and the gated flops get no edge until a request
// is seen; on the free clock only the first synchroniser stages may change at the first edge, and
// they are the flops built to resolve metastability.

`timescale 1ns / 1ps

module burst_seq #(
    parameter int N_BIAS = 6,  // bias settling: vgt, vbinj within 2 % (188 ns)
    parameter int N_INJ  = 1,  // injection current on (31 ns)
    parameter int N_TAIL = 3   // locked and within 1 dB at all three fin (94 ns)
) (
    input  logic clk,        // free-running 32 MHz clock
    input  logic rst_n,      // asynchronous reset, active low
    input  logic en,         // enable pin, asynchronous; low is power-down
    input  logic burst_req,  // burst request pin, asynchronous
    output logic bias_en,
    output logic inj_en,
    output logic tail_en,
    output logic ready
);

  // Each delay must be at least one count: a zero would merge two steps into one count.
  if (N_BIAS < 1 || N_INJ < 1 || N_TAIL < 1) begin : g_bad_delay
    $error("burst_seq: N_BIAS, N_INJ and N_TAIL must each be at least 1");
  end
  localparam int NMAX = (N_BIAS > N_INJ) ? ((N_BIAS > N_TAIL) ? N_BIAS : N_TAIL)
                                         : ((N_INJ > N_TAIL) ? N_INJ : N_TAIL);
  localparam int CW = $clog2(NMAX + 1);

  // ---- free clock: synchronisers (4 flops) --------------------------------------------------
  logic en_s1, en_s2, req_s1, req_s2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s2  <= 1'b0;
      req_s1 <= 1'b0;
      req_s2 <= 1'b0;
    end else begin
      en_s1  <= en;  // may go metastable; resolves within a clock
      en_s2  <= en_s1;
      req_s1 <= burst_req;
      req_s2 <= req_s1;
    end
  end

  logic go;  // request seen: en and burst_req both high, synchronised
  assign go = en_s2 & req_s2;

  // ---- clock gate: the kit's latch-based ICG ------------------------------------------------
  logic busy, gate, gclk;
  assign busy = bias_en | inj_en | tail_en | ready;  // all four: no code can stop its own clock
  assign gate = go | busy;  // from flops on clk only

  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(gate)
  );

  // ---- gated clock: the state (4 output flops, CW-bit counter) ------------------------------
  logic [CW-1:0] cnt, cnt_n;  // counts left before the next enable, at its step
  logic [2:0] s, s_n;  // step: number of enables high, 0 (idle) to 4 (ready)

  // Counted delay that precedes raising the enable of step k+1, waited at step k.
  function automatic logic [CW-1:0] wait_at(input logic [2:0] k);
    case (k)
      3'd1:    wait_at = CW'(N_BIAS);
      3'd2:    wait_at = CW'(N_INJ);
      3'd3:    wait_at = CW'(N_TAIL);
      default: wait_at = '0;  // idle raises bias_en at once; ready has nothing after it
    endcase
  endfunction

  always_comb begin
    if (!bias_en) s = 3'd0;
    else if (!inj_en) s = 3'd1;
    else if (!tail_en) s = 3'd2;
    else if (!ready) s = 3'd3;
    else s = 3'd4;
  end

  always_comb begin
    s_n   = s;
    cnt_n = cnt;
    if (!go) begin
      // Step back one enable a count. The counter is preset to the delay of the step below, so a
      // request seen at the next count waits that whole delay before re-raising what was dropped.
      if (s != 3'd0) s_n = s - 3'd1;
      cnt_n = wait_at(s_n);
    end else if (s == 3'd0) begin
      s_n   = 3'd1;  // bias at the first count the request is seen
      cnt_n = wait_at(3'd1) - CW'(1);  // inj_en N_BIAS counts after bias_en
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
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      inj_en  <= 1'b0;
      tail_en <= 1'b0;
      ready   <= 1'b0;
      cnt     <= '0;
    end else begin
      bias_en <= (s_n >= 3'd1);
      inj_en  <= (s_n >= 3'd2);
      tail_en <= (s_n >= 3'd3);
      ready   <= (s_n >= 3'd4);
      cnt     <= cnt_n;
    end
  end

endmodule
