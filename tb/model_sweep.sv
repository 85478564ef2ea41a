// Lock-range sweep of the model: f_in over +-300 MHz of f_free in 1 MHz steps at -3, -10 and -20 dBm.
`timescale 1ps / 1fs

module model_sweep;
  localparam real SPAN_HZ = 300e6;
  localparam real STEP_HZ = 1e6;
  localparam real DWELL_PS = 400000.0;  // each point: 400 ns to settle from the last
  localparam real HOLD_PS = 100000.0;   // then locked at every ns of 100 ns
  localparam int NLEV = 3;
  real levels [NLEV] = '{-3.0, -10.0, -20.0};

  real in_dbm, in_hz, in_phase, out_dbm, out_phase, out_hz, idd_a;
  logic bias_en, inj_en, tail_en, locked, carrier;
  real f_free, fin;
  int held, n;

  purl_lock_model dut (.in_dbm(in_dbm), .in_hz(in_hz), .in_phase(in_phase), .bias_en(bias_en),
                       .inj_en(inj_en), .tail_en(tail_en), .out_dbm(out_dbm), .out_phase(out_phase),
                       .out_hz(out_hz), .locked(locked), .carrier(carrier), .idd_a(idd_a));

  initial begin
    f_free = dut.F_FREE_HZ;
    n = $rtoi(SPAN_HZ / STEP_HZ + 0.5);
    in_phase = 0.0;
    in_dbm = levels[0];
    in_hz = f_free - SPAN_HZ;
    bias_en = 1'b1;
    inj_en = 1'b1;
    tail_en = 1'b1;
    $display("sweep_f_free = %.6f", f_free);
    for (int l = 0; l < NLEV; l++) begin
      in_dbm = levels[l];
      for (int k = -n; k <= n; k++) begin
        fin = f_free + k * STEP_HZ;
        in_hz = fin;
        #(DWELL_PS);
        held = 1;
        for (int j = 0; j < $rtoi(HOLD_PS / 1000.0); j++) begin
          #1000;
          if (locked !== 1'b1) held = 0;
        end
        $display("point %.1f %.1f %0d %.6f %.4f", in_dbm, fin, held, out_hz, out_dbm);
      end
    end
    $finish;
  end
endmodule
