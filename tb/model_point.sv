// One carrier into the model, woken by the sequencer's counts; prints its settled figures.
`timescale 1ps / 1fs

module model_point;
  localparam real COUNT_PS = 31250.0;  // 32 MHz
  localparam real T_BIAS_PS = 10000.0;
  localparam real T_END_PS = 2.0e6;
  localparam real T_HOLD_PS = 200000.0;  // locked held over the last 200 ns

  real in_dbm, in_hz, in_phase, out_dbm, out_phase, out_hz, idd_a;
  logic bias_en, inj_en, tail_en, locked, carrier;
  real t_rise, t_fall;

  purl_lock_model dut (.in_dbm(in_dbm), .in_hz(in_hz), .in_phase(in_phase), .bias_en(bias_en),
                       .inj_en(inj_en), .tail_en(tail_en), .out_dbm(out_dbm), .out_phase(out_phase),
                       .out_hz(out_hz), .locked(locked), .carrier(carrier), .idd_a(idd_a));

  initial begin
    t_rise = -1.0;
    t_fall = -1.0;
  end
  always @(posedge locked) t_rise = $realtime;
  always @(negedge locked) t_fall = $realtime;

  initial begin
    if (!$value$plusargs("fin=%f", in_hz)) $fatal(1, "model_point: no +fin=");
    if (!$value$plusargs("pin=%f", in_dbm)) $fatal(1, "model_point: no +pin=");
    in_phase = 0.0;
    bias_en = 1'b0;
    inj_en = 1'b0;
    tail_en = 1'b0;
    // burst_seq's counts: bias 6, injection 1, then the tail
    #(T_BIAS_PS) bias_en = 1'b1;
    #(6 * COUNT_PS) inj_en = 1'b1;
    #(COUNT_PS) tail_en = 1'b1;
    #(T_END_PS - T_BIAS_PS - 7 * COUNT_PS);
    $display("pout_dbm = %.6f", out_dbm);
    $display("phase_deg = %.6f", out_phase);
    $display("out_hz = %.9e", out_hz);
    $display("locked = %0d", (locked === 1'b1 && t_fall < T_END_PS - T_HOLD_PS) ? 1 : 0);
    $display("idd_ma = %.6f", idd_a * 1e3);
    $display("wake_ns = %.3f", (locked === 1'b1) ? (t_rise - T_BIAS_PS) / 1000.0 : (T_END_PS - T_BIAS_PS) / 1000.0);
    $finish;
  end
endmodule
