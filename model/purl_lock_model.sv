// Real-number model of purl-lock: Adler phase, first-order envelope and bias, carrier detector, supply current.
`timescale 1ps / 1fs

`ifndef PURL_PARAMS
`define PURL_PARAMS "model/params/tt.svh"
`endif

module purl_lock_model #(
  parameter real DET_ON_DBM  = -6.7,   // detector rises above
  parameter real DET_OFF_DBM = -9.1,   // detector falls below
  parameter real DET_RISE_S  = 5.5e-9,  // held above, to rise
  parameter real DET_FALL_S  = 18.7e-9  // held below, to fall
) (
  input  real  in_dbm,     // carrier available at rf_in, dBm
  input  real  in_hz,      // carrier frequency, Hz
  input  real  in_phase,   // carrier phase, degrees
  input  logic bias_en,
  input  logic inj_en,
  input  logic tail_en,
  output real  out_dbm,    // power into the 50 ohm load, dBm
  output real  out_phase,  // differential drain phase, degrees, (-180, 180]
  output real  out_hz,     // mean output frequency, Hz
  output logic locked,
  output logic carrier,    // carrier detector, to the sequencer
  output real  idd_a       // supply current, A
);

  // F_FREE_HZ A_OSC_V TAU_OSC_S PH_REF_DEG K_INJ W_L_RAD_S LOSS_DB R_D_OHM TAU_BIAS_S
  // I_PD_A I_BIAS_A I_INJ_A I_LOCK_A
  `include `PURL_PARAMS

  localparam real PI = 3.14159265358979;
  localparam real DEG = 180.0 / PI;
  // Explicit Euler on phi: stable while w_L DT < 2, no overshoot while w_L DT < 1; the fit refuses
  // w_L DT over 0.25 at -3 dBm, so it holds up to +9 dBm injected
  localparam real DT_S = 100e-12;
  localparam real LOCK_DEG = 20.0;   // phase settled
  localparam real LOCK_DB = 1.0;     // envelope up
  localparam real A_FLOOR_V = 1e-9;  // out_dbm's floor, about -174 dBm

  localparam real P_PER_V2 = 10.0 ** (-LOSS_DB / 10.0) / (2.0 * R_D_OHM);  // load power over A^2, W/V^2

  real phi;       // injection's phase against the oscillator's, rad
  real a_env;     // differential drain swing, fundamental, V
  real b;         // bias settled, 0 to 1
  real w_l;       // lock strength now
  real a_ss;      // envelope target
  real a_in;      // injected amplitude against -3 dBm
  real dw;        // 2 pi (f_in - f_free)
  real w_lf;      // lock strength, bias settled
  real k;         // injection against oscillator current
  real phi_lock;  // locked phase, bias settled
  real a_lock;    // locked envelope, bias settled
  real t_on;      // time above DET_ON_DBM, bias on
  real t_off;     // time below DET_OFF_DBM, bias on
  logic tail_on;
  logic in_range;

  function automatic real wrap(input real x);  // to (-pi, pi]
    real r;
    begin
      r = x;
      while (r > PI) r = r - 2.0 * PI;
      while (r <= -PI) r = r + 2.0 * PI;
      return r;
    end
  endfunction

  function automatic real abs_r(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  assign tail_on = tail_en & inj_en & carrier;
  assign a_in = 10.0 ** ((in_dbm + 3.0) / 20.0);
  assign dw = 2.0 * PI * (in_hz - F_FREE_HZ);
  assign w_lf = inj_en ? W_L_RAD_S * a_in : 0.0;
  assign k = inj_en ? K_INJ * a_in : 0.0;
  // Adler's lock condition |dw| <= w_L, and the locked state it settles to
  assign in_range = tail_on && abs_r(dw) <= w_lf;
  assign phi_lock = in_range ? $asin(dw / w_lf) : 0.0;
  assign a_lock = A_OSC_V * (1.0 + k * $cos(phi_lock));

  initial begin
    phi = 0.0;
    a_env = 0.0;
    b = 0.0;
    locked = 1'b0;
    carrier = 1'b0;
    t_on = 0.0;
    t_off = 0.0;
    out_dbm = -200.0;
    out_phase = 0.0;
    out_hz = 0.0;
    idd_a = 0.0;
  end

  always #(DT_S * 1e12) begin
    // detector: high after DET_RISE_S above DET_ON, low after DET_FALL_S below DET_OFF; low, bias off
    t_on = (bias_en && in_dbm > DET_ON_DBM) ? t_on + DT_S : 0.0;
    t_off = (bias_en && in_dbm < DET_OFF_DBM) ? t_off + DT_S : 0.0;
    if (!bias_en) carrier = 1'b0;
    else if (t_on > DET_RISE_S + DT_S / 2.0) carrier = 1'b1;  // a whole DET_RISE_S, on the step
    else if (t_off > DET_FALL_S + DT_S / 2.0) carrier = 1'b0;

    w_l = w_lf * b;

    // Adler: dphi/dt = dw - w_L sin(phi); with the tail off the drains follow the carrier
    if (tail_on) phi = wrap(phi + DT_S * (dw - w_l * $sin(phi)));
    else phi = 0.0;

    // bias: db/dt = (bias_en - b) / tau_bias
    b = b + DT_S / TAU_BIAS_S * ((bias_en ? 1.0 : 0.0) - b);

    // envelope: dA/dt = (A_ss - A) / tau_osc; the in-phase part of I_osc + I_inj e^(j phi) on R_d
    a_ss = b * A_OSC_V * (tail_on ? 1.0 + k * $cos(phi) : k);
    a_env = a_env + DT_S / TAU_OSC_S * (a_ss - a_env);

    // outputs
    out_dbm = 10.0 * $log10((a_env > A_FLOOR_V ? a_env * a_env : A_FLOOR_V * A_FLOOR_V) * P_PER_V2 / 1e-3);
    out_phase = DEG * wrap((in_phase + PH_REF_DEG) / DEG - phi);
    if (!tail_on) out_hz = inj_en ? in_hz : 0.0;
    else if (abs_r(dw) <= w_l) out_hz = in_hz;
    else out_hz = in_hz - (dw > 0.0 ? 1.0 : -1.0) * $sqrt(dw * dw - w_l * w_l) / (2.0 * PI);
    // locked: in range, phase within LOCK_DEG and envelope within LOCK_DB of their locked values
    locked = in_range && DEG * abs_r(wrap(phi - phi_lock)) <= LOCK_DEG
             && a_env >= a_lock * 10.0 ** (-LOCK_DB / 20.0);

    idd_a = I_PD_A + b * ((I_BIAS_A - I_PD_A) + (inj_en ? I_INJ_A - I_BIAS_A : 0.0)
                          + (tail_on ? I_LOCK_A - I_INJ_A : 0.0));
  end

endmodule
