// Self-checking bench of burst_seq driving the real-number model of the core.

`timescale 1ns / 1ps

module burst_seq_tb;

  localparam real TCK = 31.25;  // 32 MHz
  localparam int N_BIAS = 6;
  localparam int N_INJ = 1;
  localparam int N_TAIL = 3;
  localparam int READY_COUNTS = 13;  // ready after any request edge
  localparam real FIN_LO = 2.40e9;
  localparam real FIN_MID = 2.44e9;
  localparam real FIN_HI = 2.4835e9;

  // ---- bench and devices ----
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic burst_req = 1'b0;
  wire bias_en, inj_en, tail_en, ready;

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
      .idd_a    (idd_a)
  );

  // ---- failures ----
  int failures = 0;
  int checks = 0;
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
    if (rst_n === 1'b1 || rst_n === 1'b0) begin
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
  // request seen at edge n: en and burst_req as sampled two edges before (two-flop synchronisers)
  logic s1_en = 1'b0, s2_en = 1'b0, s1_req = 1'b0, s2_req = 1'b0;
  longint edge_n = 0;
  longint seen_at = -1;  // first edge of the present run of seen requests
  longint rose_at[1:4] = '{-1, -1, -1, -1};  // edge at which each enable last rose
  logic reset_since = 1'b1;
  int resets = 0;

  always @(negedge rst_n) begin
    resets++;
    s1_en = 1'b0;
    s2_en = 1'b0;
    s1_req = 1'b0;
    s2_req = 1'b0;
    reset_since = 1'b1;
  end

  always @(posedge clk) begin : count_rule
    logic [3:0] pre, post;
    logic g, pin_en, pin_req, rst_now;
    int k, k_exp, r0;
    r0 = resets;
    pre = outs;
    rst_now = rst_n;
    pin_en = en;
    pin_req = burst_req;
    g = s2_en & s2_req;
    edge_n++;
    #1;
    post = outs;
    checks++;
    if (resets != r0) begin
      seen_at = -1;  // a reset pulse inside the edge's window
    end else if (rst_now !== 1'b1) begin
      if (post !== 4'b0000) fail($sformatf("outputs %b after an edge in reset", post));
      seen_at = -1;
    end else begin
      k = therm(pre);
      if (g && (seen_at < 0 || reset_since)) seen_at = edge_n;
      if (!g) seen_at = -1;
      if (k < 0) k_exp = -1;
      else if (!g) k_exp = (k > 0) ? k - 1 : 0;
      else if (k == 0) k_exp = 1;
      else if (k == 4) k_exp = 4;
      else begin
        longint from;
        from = (rose_at[k] > seen_at) ? rose_at[k] : seen_at;
        k_exp = (edge_n >= from + delay_to(k + 1)) ? k + 1 : k;
      end
      if (k_exp >= 0 && therm(post) != k_exp)
        fail($sformatf("edge %0d: request seen %b, outputs %b -> %b, expected %0d enables",
                       edge_n, g, pre, post, k_exp));
      for (int j = 1; j <= 4; j++) if (therm(post) >= j && !(k >= j)) rose_at[j] = edge_n;
    end
    reset_since = (rst_now !== 1'b1) || (resets != r0);
    // synchronisers move at the edge
    if (rst_now === 1'b1 && resets == r0) begin
      s2_en  = s1_en;
      s1_en  = pin_en;
      s2_req = s1_req;
      s1_req = pin_req;
    end
  end

  // ---- ready within 13 counts of a request edge, request held ----
  int req_serial = 0;

  task automatic ready_by(input int me);
    #(READY_COUNTS * TCK + 0.5);
    if (me == req_serial && en === 1'b1 && burst_req === 1'b1 && rst_n === 1'b1) begin
      checks++;
      if (ready !== 1'b1) fail("ready not high 13 counts after the request edge");
    end
  endtask

  always @(posedge burst_req or posedge en) begin
    if (en === 1'b1 && burst_req === 1'b1) begin
      req_serial++;
      fork
        ready_by(req_serial);
      join_none
    end
  end

  always @(negedge burst_req or negedge en or negedge rst_n) req_serial++;

  // ---- the output at ready: locked, within 1 dB of its final value ----
  logic expect_lock = 1'b1;  // carrier at -3 dBm, as the interface condition asks
  real p_ready, p_min, p_max;
  logic in_burst = 1'b0;

  always @(posedge ready) begin
    #0.01;
    checks++;
    if (expect_lock) begin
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
  real width;
  real far_edge;
  int train;

  initial begin

    #40 rst_n = 1'b1;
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
      wake_burst(far_edge, -20.0, phases[1], 40);
      wake_burst(FIN_MID, -100.0, phases[1], 40);
      expect_unlocked = 1'b0;
      expect_lock = 1'b1;
      in_dbm = -3.0;
      in_hz = FIN_MID;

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
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
