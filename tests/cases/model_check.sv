// Known-answer case of the model on tests/cases/model_params.svh: f_free 2.44 GHz, w_L 2 pi 100 MHz.
`timescale 1ps / 1fs

module model_check;
  localparam real PI = 3.14159265358979;
  localparam real F0 = 2.44e9;
  localparam real FL = 100e6;          // w_L / 2 pi at -3 dBm
  localparam real T_END_PS = 2.0e6;
  localparam int N = 7;
  // cases: 0 far above, 1 far below, 2 inside, 3 inj_en low, 4 -20 dBm, 5 -9 dBm inside, 6 -9 dBm outside
  real fin [N] = '{F0 + 300e6, F0 - 300e6, F0 + 50e6, F0 + 50e6, F0 + 50e6, F0 + 45e6, F0 + 55e6};
  real pin [N] = '{-3.0, -3.0, -3.0, -3.0, -20.0, -9.0, -9.0};

  real in_dbm [N], in_hz [N], in_phase [N], out_dbm [N], out_phase [N], out_hz [N], idd [N];
  logic bias_en [N], inj_en [N], tail_en [N], locked [N], carrier [N];
  real turns [N], last [N];
  int fails;

  genvar g;
  generate
    for (g = 0; g < N; g = g + 1) begin : c
      // detector below every case's carrier
      purl_lock_model #(.DET_ON_DBM(-40.0), .DET_OFF_DBM(-43.0)) dut (
          .in_dbm(in_dbm[g]), .in_hz(in_hz[g]), .in_phase(in_phase[g]), .bias_en(bias_en[g]),
          .inj_en(inj_en[g]), .tail_en(tail_en[g]), .out_dbm(out_dbm[g]), .out_phase(out_phase[g]),
          .out_hz(out_hz[g]), .locked(locked[g]), .carrier(carrier[g]), .idd_a(idd[g]));
    end
  endgenerate

  task automatic check(input string name, input real got, input real want, input real tol);
    if (got >= want - tol && got <= want + tol)
      $display("pass %s: %.9g (want %.9g +- %.3g)", name, got, want, tol);
    else begin
      $display("FAIL %s: %.9g (want %.9g +- %.3g)", name, got, want, tol);
      fails = fails + 1;
    end
  endtask

  function automatic real wrap(input real x);
    real r;
    begin
      r = x;
      while (r > PI) r = r - 2.0 * PI;
      while (r <= -PI) r = r + 2.0 * PI;
      return r;
    end
  endfunction

  // the integrated phase's net turns from 1 us, sampled between the model's steps
  real phis [N];
  assign phis[0] = c[0].dut.phi;
  assign phis[1] = c[1].dut.phi;
  initial begin
    #50;
    for (int i = 0; i < 2; i++) begin
      turns[i] = 0.0;
      last[i] = phis[i];
    end
    forever begin
      #100;
      if ($realtime > 1.0e6)
        for (int i = 0; i < 2; i++) turns[i] = turns[i] + wrap(phis[i] - last[i]) / (2.0 * PI);
      for (int i = 0; i < 2; i++) last[i] = phis[i];
    end
  end

  real a_in, w, beat, p_want, b_tau;
  initial begin
    fails = 0;
    for (int i = 0; i < N; i++) begin
      in_hz[i] = fin[i];
      in_dbm[i] = pin[i];
      in_phase[i] = 10.0;
      bias_en[i] = 1'b0;
      inj_en[i] = 1'b0;
      tail_en[i] = 1'b0;
    end
    #5000;
    check("power-down current", idd[2], 1e-8, 1e-12);
    #5000;
    for (int i = 0; i < N; i++) bias_en[i] = 1'b1;
    #40000;
    b_tau = c[2].dut.b;
    check("bias one tau_bias after bias_en", b_tau, 1.0 - $exp(-1.0), 0.005);
    #360000;  // 410 ns
    check("bias-only current", idd[2], 5e-4, 2e-6);
    for (int i = 0; i < N; i++) inj_en[i] = 1'b1;
    #50000;  // 460 ns
    check("injection-only current", idd[2], 4.5e-3, 2e-6);
    check("injection only: output at the carrier", out_hz[2], fin[2], 0.0);
    for (int i = 0; i < N; i++) if (i != 3) tail_en[i] = 1'b1;
    inj_en[3] = 1'b0;
    tail_en[3] = 1'b1;
    #(T_END_PS - 460000);

    // far outside: mean beat sqrt(dw^2 - w_L^2) / 2 pi with the sign of dw, in out_hz and in phi itself
    beat = $sqrt(300e6 * 300e6 - FL * FL);
    check("far above: out_hz", out_hz[0], fin[0] - beat, 1.0);
    check("far below: out_hz", out_hz[1], fin[1] + beat, 1.0);
    check("far above: phi's mean beat (Hz)", turns[0] / 1.0e-6, beat, 0.01 * beat);
    check("far below: phi's mean beat (Hz)", turns[1] / 1.0e-6, -beat, 0.01 * beat);
    check("far above: not locked", locked[0], 0.0, 0.0);

    // inside: out_hz = f_in, phi = asin(dw / w_L), Pout from the in-phase swing
    check("inside: out_hz", out_hz[2], fin[2], 0.0);
    check("inside: locked", locked[2], 1.0, 0.0);
    check("inside: phi (deg)", c[2].dut.phi * 180.0 / PI, 30.0, 0.2);
    check("inside: out_phase = in_phase + ref - phi", out_phase[2], 10.0 + 30.0 - 30.0, 0.2);
    w = 1.5 * (1.0 + 0.2 * $cos(PI / 6.0));
    p_want = 10.0 * $log10(w * w / 200.0 * 10.0 ** (-0.1) / 1e-3);
    check("inside: out_dbm", out_dbm[2], p_want, 0.02);
    check("locked current", idd[2], 3.2e-2, 2e-6);

    // inj_en low: no lock strength, no tail, no output
    check("inj_en low: w_L", c[3].dut.w_l, 0.0, 0.0);
    check("inj_en low: not locked", locked[3], 0.0, 0.0);
    check("inj_en low: out_hz", out_hz[3], 0.0, 0.0);
    check("inj_en low: out_dbm at its floor", out_dbm[3], 10.0 * $log10(1e-18 / 200.0 * 10.0 ** (-0.1) / 1e-3), 0.01);

    // w_L scales with the carrier's amplitude: -20 dBm is 10^(-17/20) of -3 dBm's
    a_in = 10.0 ** (-17.0 / 20.0);
    check("-20 dBm: w_L", c[4].dut.w_l, 2.0 * PI * FL * a_in, 1.0);
    check("-20 dBm, 50 MHz off: not locked", locked[4], 0.0, 0.0);
    beat = $sqrt(50e6 * 50e6 - FL * FL * a_in * a_in);
    check("-20 dBm, 50 MHz off: out_hz", out_hz[4], fin[4] - beat, 1.0);
    // -9 dBm: half the amplitude, a 50 MHz half-range
    check("-9 dBm, 45 MHz off: locked", locked[5], 1.0, 0.0);
    check("-9 dBm, 55 MHz off: not locked", locked[6], 0.0, 0.0);

    $display("model_check: %0d failed", fails);
    if (fails != 0) $fatal(1, "model_check: %0d checks failed", fails);
    $finish;
  end

  // the carrier detector set to -14 dBm on, -17 dBm off, 20 ns each way
  real d_dbm, d_hz, d_ph, d_out, d_oph, d_ohz, d_idd, d_rise, d_fall;
  logic d_bias, d_inj, d_tail, d_locked, d_car;
  purl_lock_model #(.DET_ON_DBM(-14.0), .DET_OFF_DBM(-17.0), .DET_RISE_S(20e-9), .DET_FALL_S(20e-9)) det (
      .in_dbm(d_dbm), .in_hz(d_hz), .in_phase(d_ph), .bias_en(d_bias), .inj_en(d_inj),
                       .tail_en(d_tail), .out_dbm(d_out), .out_phase(d_oph), .out_hz(d_ohz),
                       .locked(d_locked), .carrier(d_car), .idd_a(d_idd));
  always @(posedge d_car) d_rise = $realtime;
  always @(negedge d_car) d_fall = $realtime;

  initial begin  // input edges 50 ps off the model's 100 ps steps
    d_dbm = -3.0;
    d_hz = F0 + 50e6;
    d_ph = 0.0;
    d_bias = 1'b0;
    d_inj = 1'b0;
    d_tail = 1'b0;
    #100050;
    check("detector: low with the bias off", d_car, 0.0, 0.0);
    d_bias = 1'b1;
    #50000;
    check("detector: rises 20 ns after the bias (ns)", (d_rise - 100050.0) / 1000.0, 20.05, 0.05);
    d_inj = 1'b1;
    d_tail = 1'b1;
    #150000;  // 300.05 ns
    check("detector high: tail on", det.tail_on, 1.0, 0.0);
    check("detector high: locked", d_locked, 1.0, 0.0);
    d_dbm = -15.5;
    #100000;
    check("between the thresholds: held high", d_car, 1.0, 0.0);
    d_dbm = -20.0;
    #19000 d_dbm = -15.5;
    #81000;  // 500.05 ns
    check("19 ns below -17 dBm: held high", d_car, 1.0, 0.0);
    d_dbm = -20.0;
    #50000;
    check("below -17 dBm: falls after 20 ns (ns)", (d_fall - 500050.0) / 1000.0, 20.05, 0.05);
    check("detector low: tail off", det.tail_on, 0.0, 0.0);
    check("detector low: not locked", d_locked, 0.0, 0.0);
    #50000 d_dbm = -15.5;  // 600.05 ns
    #100000;
    check("between the thresholds: held low", d_car, 0.0, 0.0);
    d_dbm = -13.0;
    #19000 d_dbm = -15.5;
    #81000;  // 800.05 ns
    check("19 ns above -14 dBm: held low", d_car, 0.0, 0.0);
    d_dbm = -13.0;
    #50000;
    check("above -14 dBm: rises after 20 ns (ns)", (d_rise - 800050.0) / 1000.0, 20.05, 0.05);
    #50000 d_bias = 1'b0;  // 900.05 ns
    #150;
    check("bias off: low within a step", d_car, 0.0, 0.0);
    #49850 d_bias = 1'b1;  // 950.05 ns
    #50000;
    check("bias on again: rises 20 ns after it (ns)", (d_rise - 950050.0) / 1000.0, 20.05, 0.05);
  end
endmodule
