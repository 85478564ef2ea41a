// Self-checking bench of burst_seq driving the real-number model of the core.

`timescale 1ns / 1ps

module burst_seq_tb;

  localparam real TCK = 31.25;  // 32 MHz
  localparam int N_BIAS = 6;
  localparam int N_INJ = 1;
  localparam int N_TAIL = 3;
  localparam int READY_COUNTS = 13;  // ready after any request edge
  // ready low after the detector's fall or any stop of the tail: on the chip a flop's clear-to-Q
  // (RESET_B to Q of sg13g2_dfrbpq_1, 0.29 to 0.45 ns into 20 fF at the slow corner) and the
  // clear's AND2, under 0.6 ns; 1 ns here (zero-delay simulation: 0)
  localparam real READY_FALL_NS = 1.0;
  localparam real FIN_LO = 2.40e9;
  localparam real FIN_MID = 2.44e9;
  localparam real FIN_HI = 2.4835e9;
  localparam real P_ON = -3.0;  // carrier present
  localparam real P_OFF = -200.0;  // carrier absent

  // ---- bench and devices ----
  logic clk = 1'b0;
  logic rst_n = 1'b1;  // high at power-up, then pulsed
  logic en = 1'b0;
  logic burst_req = 1'b0;
  wire bias_en, inj_en, tail_en, ready;
  wire car;  // the model's detector into burst_seq

  real in_dbm = -3.0;
  real in_hz = FIN_MID;
  real in_phase = 0.0;
  real out_dbm, out_phase, out_hz, idd_a;
  wire locked;

  always #(TCK / 2) clk = ~clk;  // rising edges at 15.625 + k x 31.25 ns

`ifdef SEQ_GATES
  burst_seq_gates dut (  // synthesised netlist, default counts
`else
  burst_seq #(
      .N_BIAS(N_BIAS),
      .N_INJ (N_INJ),
      .N_TAIL(N_TAIL)
  ) dut (
`endif
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .burst_req(burst_req),
      .carrier  (car),
      .bias_en  (bias_en),
      .inj_en   (inj_en),
      .tail_en  (tail_en),
      .ready    (ready)
  );

  purl_lock_model core (
      .in_dbm   (in_dbm),
      .in_hz    (in_hz),
      .in_phase (in_phase),
      .bias_en  (bias_en),
      .inj_en   (inj_en),
      .tail_en  (tail_en),
      .out_dbm  (out_dbm),
      .out_phase(out_phase),
      .out_hz   (out_hz),
      .locked   (locked),
      .carrier  (car),
      .idd_a    (idd_a)
  );

  // the detector's thresholds and delays, ns
  real det_rise, det_fall, p_mid;
  initial begin
    det_rise = core.DET_RISE_S * 1e9;
    det_fall = core.DET_FALL_S * 1e9;
    p_mid = (core.DET_ON_DBM + core.DET_OFF_DBM) / 2.0;  // between them: hysteresis
  end

  // ---- failures ----
  int failures = 0;
  int checks = 0;
  int resets = 0;  // falls of rst_n
  string scene = "reset";

  task automatic fail(input string what);
    failures++;
    if (failures <= 25) $display("FAIL %0.3f ns [%s]: %s", $realtime, scene, what);
  endtask

  function automatic int therm(input logic [3:0] o);  // {bias, inj, tail, ready}
    case (o)
      4'b0000: therm = 0;
      4'b1000: therm = 1;
      4'b1100: therm = 2;
      4'b1110: therm = 3;
      4'b1111: therm = 4;
      default: therm = -1;  // not a thermometer code, or unknown
    endcase
  endfunction

  function automatic int delay_to(input int k);  // counts before enable k rises
    case (k)
      2: delay_to = N_BIAS;
      3: delay_to = N_INJ;
      4: delay_to = N_TAIL;
      default: delay_to = 0;
    endcase
  endfunction

  // ---- order: thermometer code at every change ----
  wire [3:0] outs = {bias_en, inj_en, tail_en, ready};

  always @(outs) begin
    #0.001;
    checks++;
    if (resets > 0 && (rst_n === 1'b1 || rst_n === 1'b0)) begin  // power-up unknown until a reset
      if (therm(outs) < 0) fail($sformatf("outputs %b: not in order (tail without injection)", outs));
    end
  end

  // ---- reset clears every output at once ----
  always @(negedge rst_n) begin
    #0.1;
    checks++;
    if (outs !== 4'b0000) fail($sformatf("outputs %b during reset", outs));
  end

  // ---- count rule at every clock edge ----
  // request seen at edge n: en and burst_req as sampled two edges before (two-flop synchronisers);
  // the carrier likewise
  logic s1_en = 1'b0, s2_en = 1'b0, s1_req = 1'b0, s2_req = 1'b0, s1_car = 1'b0, s2_car = 1'b0;
  longint edge_n = 0;
  longint seen_at = -1;  // first edge of the present run of seen requests
  longint lit_at = -1;  // first edge of the present run of seen carrier
  longint rose_at[1:4] = '{-1, -1, -1, -1};  // edge at which each enable last rose
  logic reset_since = 1'b1;
  logic rdy_int = 1'b0;  // the sequencer's fourth step (rdy), which the ready pin follows unless cleared
  real t_car_fell = -1.0;  // the detector's last fall

  // the carrier's synchroniser is cleared at once by the detector's fall, and held while it is low
  always @(negedge car) begin
    t_car_fell = $realtime;
    s1_car = 1'b0;
    s2_car = 1'b0;
  end

  always @(negedge rst_n) begin
    resets++;
    s1_en = 1'b0;
    s2_en = 1'b0;
    s1_req = 1'b0;
    s2_req = 1'b0;
    s1_car = 1'b0;
    s2_car = 1'b0;
    rdy_int = 1'b0;
    reset_since = 1'b1;
  end

  always @(posedge clk) begin : count_rule
    logic [3:0] pre, post;
    logic g, c, rst_now;
    int k, k_exp, k_pin, k_post, r0;
    real t_edge;
    r0 = resets;
    pre = outs;
    rst_now = rst_n;
    t_edge = $realtime;
    g = s2_en & s2_req;
    c = s2_car;
    edge_n++;
    // synchronisers move at the edge (a reset or the detector's fall clears them after)
    if (rst_now === 1'b1) begin
      s2_en  = s1_en;
      s1_en  = en;
      s2_req = s1_req;
      s1_req = burst_req;
      s2_car = s1_car;
      s1_car = car;
    end
    #1;
    post = outs;
    checks++;
    if (resets != r0) begin
      seen_at = -1;  // a reset pulse inside the edge's window
      lit_at = -1;
    end else if (rst_now !== 1'b1) begin
      if (post !== 4'b0000) fail($sformatf("outputs %b after an edge in reset", post));
      seen_at = -1;
      lit_at = -1;
    end else begin
      k = therm(pre);
      if (pre == 4'b1110 && rdy_int) k = 4;  // ready pin cleared by the detector, rdy still high
      if (g && (seen_at < 0 || reset_since)) seen_at = edge_n;
      if (!g) seen_at = -1;
      if (c && (lit_at < 0 || reset_since)) lit_at = edge_n;
      if (!c) lit_at = -1;
      // tail and ready need the carrier seen: without it, step back to bias + injection and hold
      if (k < 0) k_exp = -1;
      else if (!g || (k >= 3 && !c)) k_exp = (k > 0) ? k - 1 : 0;
      else if (k == 0) k_exp = 1;
      else if (k == 4) k_exp = 4;
      else if (k == 2 && !c) k_exp = 2;
      else begin
        longint from;
        from = (rose_at[k] > seen_at) ? rose_at[k] : seen_at;
        if (k >= 2 && lit_at > from) from = lit_at;
        k_exp = (edge_n >= from + delay_to(k + 1)) ? k + 1 : k;
      end
      // the pin: ready cleared if the detector fell since the edge
      k_pin = (k_exp == 4 && t_car_fell > t_edge) ? 3 : k_exp;
      if (k_exp >= 0 && therm(post) != k_pin)
        fail($sformatf("edge %0d: request seen %b, carrier seen %b, outputs %b -> %b, expected %0d enables",
                       edge_n, g, c, pre, post, k_pin));
      // ready again only the tail's whole count after the carrier's return is seen
      if (k_exp == 4 && k != 4) begin
        checks++;
        if (lit_at < 0 || edge_n < lit_at + N_TAIL)
          fail($sformatf("edge %0d: ready rose %0d counts after the carrier was seen", edge_n, edge_n - lit_at));
      end
      // the state reached: the pins, with rdy high behind a cleared ready pin
      k_post = (therm(post) == 3 && k_pin == 3 && k_exp == 4) ? 4 : therm(post);
      rdy_int = (k_post == 4);
      for (int j = 1; j <= 4; j++) if (k_post >= j && !(k >= j)) rose_at[j] = edge_n;
    end
    if (rst_now !== 1'b1 || resets != r0) rdy_int = 1'b0;
    reset_since = (rst_now !== 1'b1) || (resets != r0);
  end

  // ---- ready within 13 counts of the later of the request edge and the carrier's arrival plus the
  //      detector's rise, request and carrier held ----
  int req_serial = 0;
  real t_req = 0.0, t_car = 0.0;  // last request edge, last carrier arrival above DET_ON
  real dbm_was = P_ON;

  task automatic ready_by(input int me, input real at);
    #(at - $realtime);
    if (me == req_serial && en === 1'b1 && burst_req === 1'b1 && rst_n === 1'b1) begin
      checks++;
      if (ready !== 1'b1) fail("ready not high 13 counts after the request edge or the carrier's detection");
    end
  endtask

  function automatic real ready_due();
    ready_due = ((t_car + det_rise > t_req) ? t_car + det_rise : t_req) + READY_COUNTS * TCK + 0.5;
  endfunction

  always @(posedge burst_req or posedge en) begin
    if (en === 1'b1 && burst_req === 1'b1) begin
      t_req = $realtime;
      req_serial++;
      if (in_dbm > core.DET_ON_DBM)
        fork
          ready_by(req_serial, ready_due());
        join_none
    end
  end

  always @(in_dbm) begin
    if (in_dbm > core.DET_ON_DBM && dbm_was <= core.DET_ON_DBM) begin
      t_car = $realtime;
      req_serial++;
      if (en === 1'b1 && burst_req === 1'b1)
        fork
          ready_by(req_serial, ready_due());
        join_none
    end else if (in_dbm <= core.DET_ON_DBM) req_serial++;
    dbm_was = in_dbm;
  end

  always @(negedge burst_req or negedge en or negedge rst_n) req_serial++;

  // ---- ready low within READY_FALL_NS of the detector's fall, however short its low, and of any
  //      stop of the core's tail (tail_on = tail_en & inj_en & carrier); ready only with the tail on ----
  task automatic ready_low_by(input real t0, input string what);
    #(t0 + READY_FALL_NS - $realtime);
    checks++;
    if (ready !== 1'b0 && rst_n === 1'b1) fail($sformatf("ready high %0.1f ns after %s", READY_FALL_NS, what));
  endtask

  always @(negedge car) begin
    if (ready === 1'b1)
      fork
        ready_low_by($realtime, "the detector fell");
      join_none
  end

  always @(negedge core.tail_on) begin
    fork
      ready_low_by($realtime, "the tail stopped");
    join_none
  end

  always @(posedge ready) begin
    #0.001;
    checks++;
    if (core.tail_on !== 1'b1) fail("ready rose with the tail stopped");
  end

  // ---- no carrier detected: tail and ready stay low; carrier absent: the output stays below -30 dBm ----
  logic no_tail = 1'b0;
  logic quiet = 1'b0;
  logic ready_hold = 1'b0;  // detector held high: ready must not fall

  always @(posedge tail_en or posedge ready) begin
    checks++;
    if (no_tail) fail($sformatf("tail_en %b, ready %b with no carrier detected", tail_en, ready));
  end

  always @(out_dbm or quiet) begin
    if (quiet && out_dbm >= -30.0) fail($sformatf("output %0.1f dBm with the carrier absent", out_dbm));
  end

  always @(negedge ready) begin
    checks++;
    if (ready_hold && rst_n === 1'b1) fail("ready fell while the detector held the carrier");
  end

  // ---- the output at ready: locked, within 1 dB of its final value ----
  logic expect_lock = 1'b1;  // carrier at -3 dBm, as the interface condition asks
  real p_ready, p_min, p_max;
  logic in_burst = 1'b0;
  real t_in_change = 0.0, t_tail_on = -1.0;  // lock expected with the input steady since the tail came on

  always @(posedge core.tail_on) t_tail_on = $realtime;

  always @(in_dbm) begin
    t_in_change = $realtime;
    in_burst = 1'b0;
  end

  always @(posedge ready) begin
    #0.01;
    checks++;
    if (expect_lock && in_dbm >= P_ON && t_in_change < t_tail_on) begin
      if (locked !== 1'b1) fail($sformatf("ready rose with the output unlocked (fin %0.4f GHz)", in_hz / 1e9));
      p_ready = out_dbm;
      p_min = out_dbm;
      p_max = out_dbm;
      in_burst = 1'b1;
    end
  end

  always @(out_dbm or locked) begin
    if (in_burst && ready === 1'b1) begin
      if (out_dbm < p_min) p_min = out_dbm;
      if (out_dbm > p_max) p_max = out_dbm;
      if (locked !== 1'b1) fail("lock lost while ready was high");
    end
  end

  always @(negedge ready) in_burst = 1'b0;

  // the final value is read just before a long burst ends
  task automatic burst_end_check();
    checks++;
    if (in_burst) begin
      if (p_max - out_dbm > 1.0 || out_dbm - p_min > 1.0)
        fail($sformatf("output moved %0.2f to %0.2f dBm while ready, final %0.2f dBm", p_min, p_max,
                       out_dbm));
    end
    in_burst = 1'b0;
  endtask

  // a weak carrier is never reported locked
  logic expect_unlocked = 1'b0;

  always @(posedge locked) begin
    if (expect_unlocked) fail($sformatf("a %0.1f dBm carrier at %0.4f GHz reported locked", in_dbm,
                                        in_hz / 1e9));
  end

  // ---- stimulus helpers ----
  // wait for the n-th rising clock edge from now, then ph ns
  task automatic at_phase(input int n, input real ph);
    repeat (n) @(posedge clk);
    #(ph);
  endtask

  task automatic wait_idle();
    int guard;
    guard = 0;
    while (outs !== 4'b0000 && guard < 40) begin
      @(posedge clk);
      guard++;
    end
    if (outs !== 4'b0000) fail("the sequencer did not return to idle");
    repeat (4) @(posedge clk);
    #(8.0);  // inputs never move at a clock edge
  endtask

  // clock phases of an input edge: just after a rising edge, high phase, low phase, just before
  real phases[4] = '{0.6, 8.0, 20.0, 30.6};

  task automatic wake_burst(input real fin, input real dbm, input real ph, input int hold);
    in_hz  = fin;
    in_dbm = dbm;
    at_phase(1, ph);
    en = 1'b1;
    burst_req = 1'b1;
    repeat (READY_COUNTS + hold) @(posedge clk);
    #(ph);
    if (dbm >= -3.0) burst_end_check();
    burst_req = 1'b0;
    wait_idle();
    en = 1'b0;
    in_burst = 1'b0;
  endtask

  // ---- the carrier's cases ----
  real t_ready_rise = -1.0;
  always @(posedge ready) t_ready_rise = $realtime;

  // request with the carrier absent (P_OFF) or between the thresholds: held at bias + injection
  task automatic carrier_absent(input real dbm, input real ph);
    in_hz = FIN_MID;
    in_dbm = dbm;
    at_phase(1, ph);
    en = 1'b1;
    burst_req = 1'b1;
    no_tail = 1'b1;
    quiet = (dbm <= P_OFF);
    repeat (READY_COUNTS + 30) @(posedge clk);
    #(ph);
    checks++;
    if (outs !== 4'b1100) fail($sformatf("outputs %b waiting for the carrier, not bias + injection", outs));
    burst_req = 1'b0;
    wait_idle();
    no_tail = 1'b0;
    quiet = 1'b0;
    en = 1'b0;
  endtask

  // the carrier arrives late ns after the request edge
  task automatic carrier_late(input real fin, input real late, input real ph);
    real t0;
    in_hz = fin;
    in_dbm = P_OFF;
    at_phase(1, ph);
    en = 1'b1;
    burst_req = 1'b1;
    t_ready_rise = -1.0;
    #(late) in_dbm = P_ON;
    t0 = $realtime;
    repeat (READY_COUNTS + 20) @(posedge clk);
    #(ph);
    checks++;
    if (t_ready_rise < t0 + det_rise + (2 + N_INJ + N_TAIL) * TCK)
      fail($sformatf("ready %0.2f ns after the carrier arrived: early", t_ready_rise - t0));
    burst_end_check();
    burst_req = 1'b0;
    wait_idle();
    en = 1'b0;
  endtask

  // the carrier lost m counts after the request edge, at phase ph2, back gap counts later
  task automatic carrier_drop(input int m, input int gap, input real ph, input real ph2);
    real t_low;
    in_hz = FIN_MID;
    in_dbm = P_ON;
    at_phase(1, ph);
    en = 1'b1;
    burst_req = 1'b1;
    repeat (m) @(posedge clk);
    #(ph2);
    in_dbm = P_OFF;
    t_low = det_fall + 3 * TCK + 0.6;  // ready low by then
    if (gap * TCK > t_low) begin
      #100.0 quiet = 1'b1;  // below -30 dBm from 100 ns on
      #(t_low - 100.0);
      checks++;
      if (ready !== 1'b0) fail("ready high 3 counts and the detector's fall after the carrier was lost");
      if (gap * TCK > det_fall + 4 * TCK + 0.6) begin
        #(TCK);
        checks++;
        if (outs !== 4'b1100) fail($sformatf("outputs %b with the carrier lost, not bias + injection", outs));
        #(gap * TCK - t_low - TCK);
      end else #(gap * TCK - t_low);
    end else #(gap * TCK);
    quiet = 1'b0;
    in_dbm = P_ON;
    repeat (READY_COUNTS + 10) @(posedge clk);
    #(ph);
    burst_end_check();
    burst_req = 1'b0;
    wait_idle();
    en = 1'b0;
  endtask

  // short drops at ready, w ns each; shorter than the detector's fall, ready must hold
  task automatic glitch_drop(input real w, input real ph);
    in_hz = FIN_MID;
    in_dbm = P_ON;
    at_phase(1, phases[1]);
    burst_req = 1'b1;
    repeat (READY_COUNTS + 2) @(posedge clk);
    at_phase(1, ph);
    ready_hold = (w < det_fall - 0.2);
    in_dbm = P_OFF;
    #(w) in_dbm = P_ON;
    repeat (READY_COUNTS + 4) @(posedge clk);
    #(phases[1]);
    ready_hold = 1'b0;
    burst_req = 1'b0;
    wait_idle();
  endtask

  // short bursts while held at bias + injection; shorter than the detector's rise, no tail
  task automatic glitch_burst(input real w, input real ph);
    in_hz = FIN_MID;
    in_dbm = P_OFF;
    at_phase(1, phases[1]);
    burst_req = 1'b1;
    repeat (READY_COUNTS) @(posedge clk);
    at_phase(1, ph);
    no_tail = (w < det_rise - 0.2);
    in_dbm = P_ON;
    #(w) in_dbm = P_OFF;
    repeat (READY_COUNTS) @(posedge clk);
    #(phases[1]);
    no_tail = 1'b0;
    burst_req = 1'b0;
    wait_idle();
  endtask

  // carrier gaps after ready, request held: the detector low for low ns, falling ph ns after a
  // clock edge; one wake, then a gap at each phase, each followed by ready again and a burst's end
  real t_det_fall = -1.0, t_det_rise = -1.0;
  real gap_phases[8] = '{0.6, 4.5, 8.0, 12.0, 16.2, 20.0, 24.5, 30.6};  // the detector's fall after an edge
  real gap_lows[9];
  int gap_n = 0;
  logic gap_log = 1'b0;
  always @(negedge car) t_det_fall = $realtime;
  always @(posedge car) t_det_rise = $realtime;

  task automatic carrier_gap(input real low);
    real w, t_f, t_back, low_seen;
    in_hz = FIN_MID;
    in_dbm = P_ON;
    at_phase(1, phases[1]);
    burst_req = 1'b1;
    repeat (READY_COUNTS + 4) @(posedge clk);
    // the input's gap: the detector falls det_fall after its start and rises det_rise after its end
    w = low + det_fall - det_rise;
    foreach (gap_phases[p]) begin
      at_phase(1, 0.0);  // at an edge
      checks++;
      if (ready !== 1'b1) fail("ready low before the gap");
      #(2 * TCK + gap_phases[p] - det_fall);
      in_dbm = P_OFF;
      #(w) in_dbm = P_ON;
      t_back = $realtime;
      wait (car === 1'b1);
      // the detector's low as the model made it, and where its fall came against the clock
      t_f = t_det_fall;
      low_seen = t_det_rise - t_det_fall;
      checks++;
      if (t_f < t_back - w || low_seen > low + 0.3 || low_seen < low - 0.3)
        fail($sformatf("the detector low %0.2f ns for %0.2f ns asked", low_seen, low));
      // ready low by READY_FALL_NS after the fall and until N_TAIL counts after the return is seen
      // (its third edge from the detector's rise at the earliest), then locked within 1 dB
      t_ready_rise = -1.0;
      repeat (READY_COUNTS + 4) @(posedge clk);
      #(phases[1]);
      checks++;
      if (ready !== 1'b1) fail($sformatf("ready not back %0.1f ns after a %0.1f ns gap", $realtime - t_det_rise,
                                          low_seen));
      checks++;
      if (t_ready_rise < t_det_rise + (2 + N_TAIL) * TCK)
        fail($sformatf("ready back %0.2f ns after the detector's rise: before the tail's whole count",
                       t_ready_rise - t_det_rise));
      if (gap_log) $display("gap %0.1f ns at phase %0.1f ns: ready back %0.2f ns after the detector's fall",
                            low_seen, t_f - (15.625 + TCK * $floor((t_f - 15.625) / TCK)), t_ready_rise - t_f);
      burst_end_check();
      gap_n++;
    end
    burst_req = 1'b0;
    wait_idle();
  endtask

  // between the thresholds, and chatter shorter than the detector's delays: the detector holds
  task automatic hysteresis(input real ph);
    in_hz = FIN_MID;
    in_dbm = P_ON;
    at_phase(1, phases[1]);
    burst_req = 1'b1;
    repeat (READY_COUNTS + 2) @(posedge clk);
    at_phase(1, ph);
    ready_hold = 1'b1;
    in_dbm = p_mid;
    repeat (12) @(posedge clk);
    repeat (10) begin
      in_dbm = P_OFF;
      #(det_fall - 5.0) in_dbm = P_ON;
      #(7.0);
    end
    repeat (4) @(posedge clk);
    #(phases[1]);
    checks++;
    if (ready !== 1'b1) fail("ready low with the detector held high");
    ready_hold = 1'b0;
    burst_req = 1'b0;
    wait_idle();
    in_dbm = P_OFF;
    at_phase(1, phases[1]);
    burst_req = 1'b1;
    repeat (READY_COUNTS) @(posedge clk);
    at_phase(1, ph);
    no_tail = 1'b1;
    in_dbm = p_mid;
    repeat (12) @(posedge clk);
    repeat (10) begin
      in_dbm = P_ON;
      #(det_rise - 5.0) in_dbm = P_OFF;
      #(7.0);
    end
    repeat (4) @(posedge clk);
    #(phases[1]);
    no_tail = 1'b0;
    burst_req = 1'b0;
    wait_idle();
    in_dbm = P_ON;
  endtask

  // ---- long random burst train (+train=N), fixed seed ----
  task automatic burst_train(input int n);
    integer seed;
    int hold, back, kind;
    real ph;
    seed = 20261222;
    scene = "train";
    en = 1'b1;
    for (int b = 0; b < n; b++) begin
      kind = $unsigned($random(seed)) % 4;
      ph = phases[$unsigned($random(seed))%4];
      in_hz = FIN_LO + (FIN_HI - FIN_LO) * ($unsigned($random(seed)) % 1001) / 1000.0;
      at_phase(1, ph);
      burst_req = 1'b1;
      hold = (kind == 0) ? ($unsigned($random(seed)) % 14) : READY_COUNTS + 1 + ($unsigned($random(seed)) % 20);
      repeat (hold) @(posedge clk);
      #(ph);
      if (kind != 0 && ready === 1'b1) burst_end_check();
      in_burst = 1'b0;
      burst_req = 1'b0;
      if (kind == 2) begin  // re-request during the step back
        back = $unsigned($random(seed)) % 8;
        repeat (back) @(posedge clk);
        #(phases[$unsigned($random(seed))%4]);
        burst_req = 1'b1;
        repeat (READY_COUNTS + 4) @(posedge clk);
        #(ph);
        if (ready === 1'b1) burst_end_check();
        in_burst = 1'b0;
        burst_req = 1'b0;
      end
      wait_idle();
    end
    en = 1'b0;
  endtask

  // ---- the cases ----
  real fins[3] = '{FIN_LO, FIN_MID, FIN_HI};
  int gaps[3] = '{2, 5, 12};
  real widths[6];
  real width;
  real far_edge;
  int train;

  initial begin

    #5 rst_n = 1'b0;
    #35 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #(phases[1]);

    if ($value$plusargs("train=%d", train)) begin
      burst_train(train);
    end else begin
      // wake at the band edges and centre, each input edge in four clock phases
      scene = "wake";
      foreach (fins[i])
        foreach (phases[p]) wake_burst(fins[i], -3.0, phases[p], 40);

      // en held high, requests alone
      scene = "request alone";
      en = 1'b1;
      repeat (5) @(posedge clk);
      #(phases[1]);
      foreach (phases[p]) begin
        at_phase(1, phases[p]);
        burst_req = 1'b1;
        repeat (READY_COUNTS + 20) @(posedge clk);
        #(phases[1]);
        burst_end_check();
        burst_req = 1'b0;
        wait_idle();
      end

      // burst_req dropped at every count of the wake
      scene = "request dropped mid-wake";
      for (int m = 0; m <= READY_COUNTS + 1; m++)
        foreach (phases[p]) begin
          at_phase(1, phases[p]);
          burst_req = 1'b1;
          repeat (m) @(posedge clk);
          #(phases[(p+1)%4]);
          burst_req = 1'b0;
          in_burst = 1'b0;
          wait_idle();
        end

      // en low at every count of the wake and during the burst
      scene = "en low mid-wake or mid-burst";
      for (int m = 0; m <= READY_COUNTS + 6; m++)
        foreach (phases[p]) begin
          at_phase(1, phases[p]);
          en = 1'b1;
          burst_req = 1'b1;
          repeat (m) @(posedge clk);
          #(phases[(p+2)%4]);
          en = 1'b0;
          in_burst = 1'b0;
          wait_idle();
          burst_req = 1'b0;
          repeat (2) @(posedge clk);
          #(phases[1]);
        end

      // a re-request at every count of the step back
      scene = "re-request during the step back";
      en = 1'b1;
      for (int m = 0; m <= 9; m++)
        foreach (phases[p]) begin
          at_phase(1, phases[p]);
          burst_req = 1'b1;
          repeat (READY_COUNTS + 2) @(posedge clk);
          in_burst = 1'b0;
          #(phases[(p+1)%4]);
          burst_req = 1'b0;
          repeat (m) @(posedge clk);
          #(phases[(p+3)%4]);
          burst_req = 1'b1;
          repeat (READY_COUNTS + 4) @(posedge clk);
          #(phases[1]);
          burst_end_check();
          burst_req = 1'b0;
          wait_idle();
        end

      // pulses shorter than a clock on each input, from idle, mid-wake and ready
      scene = "short pulses";
      foreach (phases[p])
        for (int w = 0; w < 3; w++)
          for (int st = 0; st < 3; st++)
            for (int which = 0; which < 3; which++) begin
              width = (w == 0) ? 5.0 : (w == 1) ? 15.0 : 25.0;
              en = 1'b1;
              if (st > 0) begin
                burst_req = 1'b1;
                repeat ((st == 1) ? 6 : READY_COUNTS + 2) @(posedge clk);
              end
              in_burst = 1'b0;
              at_phase(1, phases[p]);
              case (which)
                0: begin
                  burst_req = ~burst_req;
                  #(width) burst_req = ~burst_req;
                end
                1: begin
                  en = 1'b0;
                  #(width) en = 1'b1;
                end
                default: begin
                  rst_n = 1'b0;
                  #(width) rst_n = 1'b1;
                end
              endcase
              repeat (READY_COUNTS + 2) @(posedge clk);
              #(phases[1]);
              burst_req = 1'b0;
              wait_idle();
            end
      en = 1'b0;

      // a weak carrier at the band edge far from f_free is not reported locked, nor a vanishing one
      scene = "weak carrier";
      expect_lock = 1'b0;
      expect_unlocked = 1'b1;
      far_edge = (core.F_FREE_HZ - FIN_LO > FIN_HI - core.F_FREE_HZ) ? FIN_LO : FIN_HI;
      no_tail = (-20.0 <= core.DET_ON_DBM);
      wake_burst(far_edge, -20.0, phases[1], 40);
      no_tail = 1'b1;
      wake_burst(FIN_MID, -100.0, phases[1], 40);
      no_tail = 1'b0;
      expect_unlocked = 1'b0;
      expect_lock = 1'b1;
      in_dbm = -3.0;
      in_hz = FIN_MID;

      // no carrier from the request: absent, and between the detector's thresholds
      scene = "carrier absent";
      foreach (phases[p]) carrier_absent(P_OFF, phases[p]);
      scene = "carrier between the thresholds";
      foreach (phases[p]) carrier_absent(p_mid, phases[p]);

      // the carrier late: 200 ns at each band edge and the centre, 400 ns and 1 us at the centre
      scene = "carrier late";
      foreach (fins[i])
        foreach (phases[p]) carrier_late(fins[i], 200.0, phases[p]);
      foreach (phases[p]) begin
        carrier_late(FIN_MID, 400.0, phases[p]);
        carrier_late(FIN_MID, 1000.0, phases[p]);
      end

      // the carrier lost at every count from the injection's step to the burst, and back
      scene = "carrier dropped mid-burst";
      for (int m = 6; m <= READY_COUNTS + 3; m++)
        foreach (phases[p]) carrier_drop(m, gaps[m%3], phases[p], phases[(p+1)%4]);

      // short drops and bursts around the detector's delays, chatter and levels between its thresholds
      scene = "carrier glitching";
      widths = '{5.0, 15.0, det_fall - 1.0, det_fall + 1.0, 30.0, 45.0};
      en = 1'b1;
      foreach (phases[p])
        foreach (widths[w]) glitch_drop(widths[w], phases[p]);
      widths = '{5.0, 15.0, det_rise - 1.0, det_rise + 1.0, 30.0, 45.0};
      foreach (phases[p])
        foreach (widths[w]) glitch_burst(widths[w], phases[p]);
      foreach (phases[p]) hysteresis(phases[p]);

      // gaps after ready, request held: the detector low from its shortest (about det_rise) through
      // the transistors' ~10 ns case and det_fall to three counts, its fall at eight clock phases
      scene = "carrier gap after ready";
      gap_log = $test$plusargs("gaplog");
      gap_lows = '{det_rise + 0.5, 12.8, det_fall, 26.0, TCK, 1.5 * TCK, 2.0 * TCK, 2.5 * TCK, 3.0 * TCK};
      foreach (gap_lows[l]) carrier_gap(gap_lows[l]);
      en = 1'b0;
      in_dbm = P_ON;

      // reset in every state
      scene = "reset in a state";
      for (int m = 0; m <= READY_COUNTS + 2; m++) begin
        en = 1'b1;
        burst_req = 1'b1;
        repeat (m) @(posedge clk);
        #(phases[2]);
        in_burst = 1'b0;
        rst_n = 1'b0;
        #(TCK);
        burst_req = 1'b0;
        en = 1'b0;
        #(phases[1]) rst_n = 1'b1;
        wait_idle();
      end
    end

    repeat (4) @(posedge clk);
    $display("gap cases = %0d", gap_n);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
