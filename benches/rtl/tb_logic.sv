// Logic bench: the access controller (rtl/cavsel_ctrl.sv) driving the macro's real-number model
// (rtl/cavsel_model.sv), self-checking, in Icarus. Run by benches/logic.sh.
//
// Stimulus, from one fixed seed (a xorshift generator of the bench's own):
//   - power-up with clk, rst_n, req, ret_req, wr, addr and wdata unknown, then a reset held three
//     cycles;
//   - all 64 words written in a shuffled order, then 640 random reads and writes over all 64 words,
//     then every word read back; each request follows the last one held through its done
//     (back to back), raised in C1, C2 or C3 of the last access (back to back too), or after 1 to 4
//     idle cycles, with stray one-cycle req pulses while busy (to be ignored) and unknown or stray
//     fields while req is low;
//   - among the random accesses, one in sixteen is followed by a retention: ret_req raised in C1..C3
//     of the access (which finishes first), after 0 to 3 idle cycles, together with a req at an
//     idle edge (retention wins; the req stays high through retention and the wake), or with the
//     last req still high (its repeat starts back to back at the done edge, RET rises after it);
//     ret_req held for 1 to 6 edges of ret_ack, sometimes lowered in the wake and raised again;
//     the clock stopped (1 to 120 periods, held low or high) in retention, between ret_req's fall
//     and RET's, and in the wake; the next access requested from before RET's fall to after the
//     wake's fourth edge, and held until it is taken;
//   - rst_n asserted 3 to 10 ns into each of the eight half cycles of a read and of a write, held
//     three cycles, then a read of the word if its value is defined, a write of it and its read back;
//     and in retention (ret_req lowered with rst_n, or held through the reset) and in the wake.
// Checks, each counted in checks:
//   - a reference of the handshake (start at a rising edge with req = 1, ready = 1 and the reference
//     not busy or in C3, but not at an idle edge with ret_req = 1; held by the two-flop reset
//     synchroniser) gives each access's phase, and a reference of retention gives RET (after a
//     rising edge: ret_req at it and the reference not busy before it; 0 from rst_n's fall) and
//     ready (1 after an edge only if RET was 0 after it and the three before, 0 from rst_n's fall to
//     the third rising edge after release); 1 ns after every clock edge, CE PCH WLE SAE WE RET A D
//     busy done rdata ret_ack ready are compared with the controller's edge table:
//       C0 rise A, D = addr, wdata; CE = 1, PCH = 1   C1 rise WE = 1 (write)
//       C1 fall PCH = 0, WLE = 1                       C2 rise SAE = 1 (read)
//       C2 fall WLE = 0                                C3 rise SAE = 0, WE = 0, done = 1, rdata
//       C3 fall PCH = 1                                next C0 CE = 0 unless an access follows
//     and at rest CE = 0, PCH = 1, WLE = 0, SAE = 0, WE = 0, busy = 0, done = 0, A, D and rdata held;
//     ret_ack = RET; busy = 0 in retention and the wake (counted apart);
//   - at done of a read, rdata against the reference memory (a mismatch is counted as such);
//   - every change of a macro pin: A, D, CE only at a rising edge, with WLE at 0 and fallen at least
//     one clock before (the table gives 1.5 cycles; the controller's header one clock after a reset);
//     SAE, WE at a rising edge or rst_n's fall; PCH, WLE at a falling edge or rst_n's fall; RET at a
//     rising edge or rst_n's fall, rising only with busy 0 before the edge and the macro at rest;
//     CE rising only with RET 0 and at least four rising edges after RET fell;
//   - with the clock stopped: no output changes, and busy is 0;
//   - rst_n's fall: WLE, WE, SAE, RET, ret_ack, ready at 0 and PCH at 1 at once and until the
//     sequencer is cleared, then every output at rest with busy = 1 and ready = 0 until the third
//     rising edge after release;
//   - at the end: every word written and read, at least 600 accesses, at least 30 retentions and 30
//     clock stops, and the model's counts of row accesses (PCH falls with CE high) and of retention
//     entries equal to the reference's. The model's own pin checks (among them: no access in
//     retention or within 50 ns of RET's fall) count as failures.
// reset_unknowns: the output bits (rdata done busy ret_ack ready A D CE PCH WLE SAE WE RET, 24)
// unknown 1 ns after the third rising edge after each fall of rst_n, power-up included, plus every
// output bit that turns unknown at any time after that point of the power-up reset.
// A reset while the wordline is open with WE high (its fall in C1's second half or C2's first)
// may leave the written cells half written in the transistor macro: the reference marks that word
// unknown until it is rewritten, and the bench reads it only after rewriting it. A reset before the
// wordline opens leaves the word's old value, one after it has closed its new value; the last read
// of all 64 words checks that no other word changed.
//
// stdout at the end: "failures = N" (failed checks + model pin errors + read mismatches),
// "checks = N", "reset_unknowns = N", then "logic bench: end of run ...". Each failure is printed
// as "FAIL t=... ns: ..." (the first 200). A run that passes 2 ms of simulated time prints
// "FAIL ... time-out" and the figures with the time-out counted, but no end-of-run line.
`timescale 1ns/1ps
module tb_logic;
  localparam real T = 25.0;               // 40 MHz

  logic       clk, rst_n, req, wr;        // unknown at power-up
  logic       ret_req;                    // unknown at power-up
  logic [5:0] addr;
  logic [3:0] wdata;
  wire  [3:0] Q, rdata, D;
  wire  [5:0] A;
  wire        done, busy, ret_ack, ready, CE, PCH, WLE, SAE, WE, RET;
  wire        VDD = 1'b1, VPC = 1'b1, VSS = 1'b0;

  cavsel_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .req(req), .wr(wr), .addr(addr), .wdata(wdata),
                      .ret_req(ret_req), .Q(Q), .rdata(rdata), .done(done), .busy(busy),
                      .ret_ack(ret_ack), .ready(ready), .A(A), .D(D), .CE(CE), .PCH(PCH), .WLE(WLE),
                      .SAE(SAE), .WE(WE), .RET(RET));
  cavsel_model u_model (.VDD(VDD), .VPC(VPC), .VSS(VSS), .A(A), .D(D), .CE(CE), .PCH(PCH),
                        .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET), .Q(Q));

  // clock unknown until 1 ns, then low; edges on a grid of T/2 (rising edges at 12.5 + 25 k ns while
  // it has never stopped); run = 0 holds its level (a stopped clock), the grid goes on
  bit run = 1'b1, stopped = 1'b0;
  initial begin
    clk = 1'bx;
    #1 clk = 1'b0;
    #11.5 clk = 1'b1;
    forever begin #(T/2); if (run) clk = ~clk; end
  end

  // ---- counts and reporting ----------------------------------------------------------------------
  int n_check = 0, n_fail = 0, n_mismatch = 0, reset_unknowns = 0, n_printed = 0;
  task automatic report(input string what);
    if (n_printed < 200) $display("FAIL t=%0.3f ns: %0s", $realtime, what);
    n_printed++;
  endtask
  task automatic ok(input bit cond, input string what);
    n_check++;
    if (!cond) begin
      n_fail++;
      report(what);
    end
  endtask
  int hx = 0;                             // half cycle of the access being checked (-1 at rest)
  task automatic pin(input string name, input logic [7:0] got, input logic [7:0] exp);
    n_check++;
    if (got !== exp) begin
      n_fail++;
      if (hx >= 0) report($sformatf("half %0d of an access: %0s is %0h, expected %0h", hx, name, got, exp));
      else report($sformatf("%0s: %0s is %0h, expected %0h", hx == -1 ? "at rest" : "in reset", name, got, exp));
    end
  endtask

  // ---- seeded generator (xorshift32) -------------------------------------------------------------
  logic [31:0] rng = 32'h5eed_ca75;
  function automatic int rnd(input int n);        // 0 .. n-1
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return int'(rng % n);
  endfunction

  // a word with an unknown bit; $isunknown is not used on array words, because Icarus 13 can give 1
  // for $isunknown(m[a]) with a known word m[a] and a 6-bit index a
  function automatic bit undef4(input logic [3:0] v);
    return (^v) === 1'bx;
  endfunction

  // ---- reference ------------------------------------------------------------------------------------
  logic [3:0] ref_mem [0:63];             // x: undefined (never written, or cut by a reset)
  bit         wr_seen [0:63], rd_seen [0:63];
  initial for (int k = 0; k < 64; k++) begin ref_mem[k] = 4'bx; wr_seen[k] = 0; rd_seen[k] = 0; end

  int         re = -1;                    // index of the last rising edge
  realtime    t_rise = -1.0e9, t_fall = -1.0e9, t_rstf = -1.0e9, t_wle_fell = -1.0e9;
  logic       s1 = 1'bx, s2 = 1'bx;       // rst_n at the last two rising edges (the synchroniser)
  bit         seq_known = 0;              // the reference state holds (the sequencer was cleared once)
  bit         cut = 0;                    // rst_n fell; the sequencer is not yet cleared
  bit         c_on = 0;                   // an access is in C0..C3
  int         c_ph = 0;                   // its cycle, 0..3
  bit         c_wr = 0;
  logic [5:0] c_a = 0;
  logic [3:0] c_d = 0;
  bit         busy_r = 1, done_r = 0;
  logic [5:0] e_A = 0;
  logic [3:0] e_D = 0, e_rd = 0;          // e_rd: rdata held since the last read (x: not checked)
  int         acc_re = -1;                // rising edge of the last start (for the driver)
  realtime    acc_t = 0;                  // and its time
  int         n_acc = 0, n_b2b = 0, n_reads = 0, n_rows = 0, n_resets = 0, n_stray = 0;
  // retention reference: RET after this edge (r_ret) and after the three before (r_h), ready
  bit         r_ret = 0, r_ready = 0;
  bit [2:0]   r_h = 3'b000;
  int         n_ret = 0, n_stops = 0, n_wake_b2b = 0;

  // the edge table: expected {PCH, WLE, SAE, WE} in half cycle h of an access (h < 0: at rest)
  function automatic logic [3:0] table_pins(input int h, input bit w);
    if (h < 0) return 4'b1000;
    return {!(h >= 3 && h <= 6), (h == 3 || h == 4), (!w && (h == 4 || h == 5)),
            (w && h >= 2 && h <= 5)};
  endfunction

  task automatic check_pins(input bit fall);
    logic [3:0] e;
    if (cut) begin                        // rst_n low and the sequencer not yet cleared
      hx = -2;
      pin("PCH (reset)", PCH, 1'b1); pin("WLE (reset)", WLE, 1'b0);
      pin("SAE (reset)", SAE, 1'b0); pin("WE (reset)", WE, 1'b0);
      pin("RET (reset)", RET, 1'b0); pin("ret_ack (reset)", ret_ack, 1'b0); pin("ready (reset)", ready, 1'b0);
      return;
    end
    hx = c_on ? 2 * c_ph + fall : -1;
    e = table_pins(hx, c_wr);
    pin("CE", CE, c_on);
    pin("PCH", PCH, e[3]); pin("WLE", WLE, e[2]); pin("SAE", SAE, e[1]); pin("WE", WE, e[0]);
    pin("A", A, e_A); pin("D", D, e_D);
    pin("busy", busy, busy_r); pin("done", done, done_r);
    pin("RET", RET, r_ret); pin("ret_ack", ret_ack, r_ret); pin("ready", ready, r_ready);
    if (r_ret || r_h != 3'b000) pin("busy in retention or the wake", busy, 1'b0);
    if (hx == 6 && !c_wr) begin           // done of a read: rdata against the reference
      n_check++; n_reads++;
      if (undef4(ref_mem[c_a])) begin
        n_fail++;
        report($sformatf("bench: read of word %0d whose value is undefined", c_a));
      end else if (rdata !== ref_mem[c_a]) begin
        n_mismatch++;
        report($sformatf("read of word %0d: rdata %h, reference %h", c_a, rdata, ref_mem[c_a]));
      end
      e_rd = rdata;                       // held from here until the next read
      rd_seen[c_a] = 1;
    end else if (!undef4(e_rd)) pin("rdata", rdata, e_rd);
    if (hx == 3) n_rows++;                // PCH has fallen with CE high: the model counts a row access
  endtask

  always @(posedge clk) begin
    bit hold, start, rq;
    re++;
    t_rise = $realtime;
    // the sequencer is cleared at this edge if rst_n was low at either of the last two edges
    hold = (s1 !== 1'b1) || (s2 !== 1'b1);
    if (hold) begin
      if (s1 === 1'b0 || s2 === 1'b0) begin
        seq_known = 1; cut = 0;
        c_on = 0; busy_r = 1; done_r = 0; e_A = 0; e_D = 0; e_rd = 0;
        r_ret = 0; r_h = 3'b000; r_ready = 0;
      end
    end else begin
      start = 0;
      rq = 0;
      if (ret_req === 1'b1) rq = 1;
      else if (ret_req !== 1'b0) ok(0, "bench: ret_req unknown at an edge that samples it");
      if ((!busy_r || done_r) && r_ready) begin
        if (req === 1'b1) start = !(rq && !busy_r);    // at an idle edge retention wins
        else if (req !== 1'b0) ok(0, "bench: req unknown at an edge that samples it");
      end
      // RET after this edge: ret_req, where the reference was not busy before it; rst_n forces 0
      r_h = {r_h[1:0], r_ret};
      r_ret = rq && !busy_r && !cut;
      if (r_ret && !r_h[0]) n_ret++;
      r_ready = !cut && !r_ret && r_h == 3'b000;
      if (c_on) begin
        if (c_ph == 3) c_on = 0;
        else c_ph++;
      end
      if (start) begin
        c_on = 1; c_ph = 0; c_wr = wr; c_a = addr; c_d = wdata; e_A = addr; e_D = wdata;
        acc_re = re; acc_t = $realtime; n_acc++;
        if (done_r) n_b2b++;
        if ((^{wr, addr, wdata}) === 1'bx) ok(0, "bench: unknown fields with req high");
      end
      busy_r = c_on;
      done_r = c_on && c_ph == 3;
      if (done_r && !cut) begin
        if (c_wr) begin ref_mem[c_a] = c_d; wr_seen[c_a] = 1; end
      end
    end
    s2 = s1;
    s1 = rst_n;
    #1 if (seq_known) check_pins(0);
  end

  always @(negedge clk) begin
    t_fall = $realtime;
    #1 if (seq_known) check_pins(1);
  end

  // rst_n falling: the cut write's word in the reference, the forced pins at once
  always @(negedge rst_n) begin
    int h;
    t_rstf = $realtime;
    cut = 1;
    r_ret = 0; r_ready = 0;               // forced at once
    n_resets++;
    if (c_on && c_wr) begin
      h = 2 * c_ph + (clk === 1'b0);
      // the wordline is open with WE high from C1 fall to C2 fall: a reset there may leave the
      // cells half written, so the word is undefined until it is rewritten
      if (h == 3 || h == 4) ref_mem[c_a] = 4'bx;
      else if (h == 5) ref_mem[c_a] = c_d;      // written when the wordline closed at C2 fall
    end
    #0.5;
    hx = -2;
    pin("PCH at reset", PCH, 1'b1); pin("WLE at reset", WLE, 1'b0);
    pin("SAE at reset", SAE, 1'b0); pin("WE at reset", WE, 1'b0);
    pin("RET at reset", RET, 1'b0); pin("ret_ack at reset", ret_ack, 1'b0); pin("ready at reset", ready, 1'b0);
  end

  // ---- unknown outputs ------------------------------------------------------------------------------
  localparam int NO = 24;
  wire [NO-1:0] outs = {rdata, done, busy, ret_ack, ready, A, D, CE, PCH, WLE, SAE, WE, RET};
  function automatic logic [NO-1:0] unknown_bits(input logic [NO-1:0] v);
    for (int b = 0; b < NO; b++) unknown_bits[b] = (v[b] !== 1'b0 && v[b] !== 1'b1);
  endfunction
  function automatic int popcount(input logic [NO-1:0] m);
    popcount = 0;
    for (int b = 0; b < NO; b++) if (m[b]) popcount++;
  endfunction
  bit          unk_on = 0;                // after the power-up reset's third rising edge
  logic [NO-1:0] unk_prev = '0;
  always @(negedge rst_n) begin
    logic [NO-1:0] m;
    int n;
    n = n_resets;
    repeat (3) @(posedge clk);
    #1;
    m = unknown_bits(outs);
    reset_unknowns += popcount(m);
    if (m != 0) report($sformatf("reset %0d: outputs unknown three edges after rst_n fell: %b (rdata done busy ret_ack ready A D CE PCH WLE SAE WE RET)", n, outs));
    if (!unk_on) begin unk_on = 1; unk_prev = m; end
  end
  always @(outs) if (unk_on) begin
    logic [NO-1:0] m;
    m = unknown_bits(outs);
    if ((m & ~unk_prev) != 0) begin
      reset_unknowns += popcount(m & ~unk_prev);
      report($sformatf("outputs turned unknown: %b (rdata done busy ret_ack ready A D CE PCH WLE SAE WE RET)", outs));
    end
    unk_prev = m;
  end

  // ---- when the macro pins change ----------------------------------------------------------------------
  always @(negedge WLE) t_wle_fell = $realtime;
  always @(A or D or CE) begin
    ok($realtime == t_rise, "A, D or CE changed away from a rising clock edge");
    ok(WLE === 1'b0 && $realtime - t_wle_fell >= T - 0.001,
       $sformatf("A, D or CE changed with WLE %b, %0.3f ns after WLE fell", WLE, $realtime - t_wle_fell));
  end
  always @(SAE or WE)
    ok($realtime == t_rise || $realtime == t_rstf, $sformatf("SAE/WE changed (to %b/%b) away from a rising edge or reset", SAE, WE));
  always @(PCH or WLE)
    ok($realtime == t_fall || $realtime == t_rstf, $sformatf("PCH/WLE changed (to %b/%b) away from a falling edge or reset", PCH, WLE));
  // RET: at a rising edge or rst_n's fall; it rises only while idle (busy 0 before the edge, the
  // macro at rest); CE rises only with RET 0 and four rising edges or more after RET fell
  logic busy_neg = 1'b1;                  // busy at the last falling edge: before the next rising one
  always @(negedge clk) busy_neg = busy;
  int   re_ret_fell = -100;
  always @(RET) if (seq_known)
    ok($realtime == t_rise || $realtime == t_rstf, $sformatf("RET changed (to %b) away from a rising edge or reset", RET));
  always @(posedge RET) if (seq_known)
    ok(busy_neg === 1'b0 && {CE, PCH, WLE, SAE, WE} === 5'b01000,
       $sformatf("RET rose with busy %b before the edge, CE PCH WLE SAE WE = %b", busy_neg, {CE, PCH, WLE, SAE, WE}));
  always @(negedge RET) re_ret_fell = re;
  always @(posedge CE) if (seq_known)
    ok(RET === 1'b0 && re - re_ret_fell >= 4,
       $sformatf("CE rose with RET %b, %0d rising edges after RET fell", RET, re - re_ret_fell));
  // the clock stopped: no output changes
  always @(outs) if (stopped) ok(0, $sformatf("an output changed with the clock stopped: %b", outs));

  // ---- driver: acts 2 ns after rising edges ------------------------------------------------------------
  int s_last = -100;                      // start edge of the last access taken

  task automatic fields_idle();           // req low: the fields must not matter
    req = 1'b0;
    if (rnd(2) == 0) begin wr = 1'bx; addr = 6'bx; wdata = 4'bx; end
    else begin wr = rnd(2); addr = rnd(64); wdata = rnd(16); end
  endtask

  task automatic after_edge(input int n); // return 2 ns after rising edge n (at once if it has passed)
    while (re < n) begin @(posedge clk); #2; end
  endtask

  task automatic wait_taken();
    int n;
    n = re;
    while (acc_re <= n && re < n + 12) begin @(posedge clk); #2; end
    if (acc_re <= n) ok(0, "bench: request not taken within 12 edges");
    s_last = acc_re;
  endtask

  // request one access: mode 0 raises req at once; mode 1 picks how it follows the last access
  task automatic access(input bit w, input logic [5:0] a, input logic [3:0] d, input bit pick = 1);
    int m, k0;
    if (pick) begin
      m = rnd(100);
      if (m < 35) begin
        // held: req stays high from the last access's C0 through its done
      end else if (m < 50) begin
        fields_idle();
        after_edge(s_last + 1 + rnd(3));  // raised in C1, C2 or C3 of the last access
      end else begin
        fields_idle();
        if (rnd(3) == 0) begin            // a stray req sampled at C1, C2 or C3 rise: ignored
          k0 = rnd(3);
          after_edge(s_last + k0);
          req = 1'b1; wr = rnd(2); addr = rnd(64); wdata = rnd(16); n_stray++;
          after_edge(s_last + k0 + 1);
          fields_idle();
        end
        after_edge(s_last + 3 + 1 + rnd(4));   // 1 to 4 idle cycles
      end
    end
    req = 1'b1; wr = w; addr = a; wdata = d;
    wait_taken();
  endtask

  task automatic to_rest();               // req low, the last access finished, one idle cycle
    fields_idle();
    after_edge(s_last + 5);
  endtask

  function automatic logic [5:0] known_word();   // a word whose reference value is defined
    int a;
    a = rnd(64);
    while (undef4(ref_mem[a])) a = (a + 1) % 64;
    return a[5:0];
  endfunction

  // reset in half cycle h of a read or a write, then a full access of the word
  task automatic reset_case(input bit w, input int h);
    logic [5:0] a;
    logic [3:0] d;
    realtime tf;
    to_rest();
    a = w ? rnd(64) : known_word();
    d = w ? (ref_mem[a] ^ (1 + rnd(15))) : rnd(16);
    if (undef4(d)) d = rnd(16);
    access(w, a, d, 0);
    fields_idle();
    tf = acc_t + h * T / 2 + 3.0 + rnd(71) / 10.0;   // 3.0 to 10.0 ns into half cycle h
    #(tf - $realtime);
    rst_n = 1'b0;
    fork
      begin #(3 * T) rst_n = 1'b1; end
      begin
        // odd h: the next request is raised while the sequencer is held, and kept through release
        if (h % 2) begin @(posedge clk); @(posedge clk); #2; end
        else begin #(3 * T); end
        if (!undef4(ref_mem[a])) access(0, a, rnd(16), 0);
        else access(1, a, rnd(16), 0);
      end
    join
    access(1, a, rnd(16), 0);
    access(0, a, rnd(16), 0);
  endtask

  // ---- retention ----------------------------------------------------------------------------------------
  // stop the clock for k periods: held high from the driver's point (2 ns after a rising edge), or
  // held low from 2 ns after the next falling edge; returns as the clock restarts (its next tick of
  // the grid is the opposite edge)
  task automatic clock_stop(input bit low, input int k);
    if (low) begin @(negedge clk); #2; end
    ok(busy === 1'b0, "bench: the clock stopped with busy = 1");
    run = 1'b0; stopped = 1'b1; n_stops++;
    #(k * T);
    stopped = 1'b0; run = 1'b1;
  endtask

  task automatic next_edge();             // 2 ns after the next rising edge
    @(posedge clk); #2;
  endtask

  task automatic wait_ack();              // until ret_ack is high, at the driver's point
    int n;
    n = re;
    while (ret_ack !== 1'b1 && re < n + 12) next_edge();
    if (ret_ack !== 1'b1) ok(0, "bench: ret_ack not high within 12 edges of ret_req");
  endtask

  task automatic request_any();           // a read of a known word or a write, req high
    bit w;
    w = rnd(2);
    req = 1'b1; wr = w; addr = w ? rnd(64) : known_word(); wdata = rnd(16);
  endtask

  // one retention after the last access (s_last), then the next access taken after the wake
  task automatic retention();
    int mode, n, j, st;
    mode = rnd(4);
    if (mode == 3 && req === 1'b1) begin
      // the last req is still high: its repeat starts back to back at the done edge, ret_req raised
      // in C1..C3 notwithstanding, and RET rises after the repeat
      after_edge(s_last + 1 + rnd(3));
      ret_req = 1'b1;
      wait_taken();
      n_wake_b2b++;
      fields_idle();
    end else begin
      fields_idle();
      if (mode == 0) after_edge(s_last + 1 + rnd(3));   // in C1..C3: the access finishes first
      else after_edge(s_last + 4 + rnd(4));            // 0 to 3 idle cycles after it
      ret_req = 1'b1;
      if (mode == 2) request_any();       // at the same idle edge: retention wins, req stays high
    end
    wait_ack();
    // held for 1 to 6 edges of ret_ack, the clock stopped at some of them
    n = 1 + rnd(6);
    for (int i = 0; i < n; i++) begin
      if (rnd(3) == 0) clock_stop(rnd(2), 1 + rnd(120));
      next_edge();
      ok(ret_ack === 1'b1 && ready === 1'b0, "bench: retention left while ret_req is high");
    end
    // sometimes lowered and raised again in the wake (after e0 or e1)
    if (rnd(4) == 0) begin
      ret_req = 1'b0;
      repeat (1 + rnd(2)) next_edge();
      ret_req = 1'b1;
      wait_ack();
      next_edge();
    end
    // exit: RET falls at the next edge, e0; the request is raised at point j (2 ns after edge
    // e0 - 1 + j: 0 before RET's fall, 4 after e3) and the clock stops at point st (none if 6)
    ret_req = 1'b0;
    j = rnd(6); st = rnd(7);
    for (int i = 0; i <= 5; i++) begin
      // (mode 2's req, held since the entry, starts at e4: no stop after it, as the contract says)
      if (i == st && busy === 1'b0) clock_stop(rnd(2), 1 + rnd(120));
      if (i == j) begin
        if (req !== 1'b1) request_any();
        break;
      end
      next_edge();
    end
    if (req !== 1'b1) request_any();      // mode 2: held since the entry
    wait_taken();
  endtask

  // reset in retention (mode 0: ret_req lowered with rst_n; 2: ret_req held through the reset, RET
  // rises again at the fourth edge after release and is then left) or in the wake (mode 1, after e1);
  // then a read of a known word and a write
  task automatic reset_ret(input int mode);
    realtime tf;
    to_rest();
    ret_req = 1'b1;
    wait_ack();
    next_edge();
    if (mode == 1) begin ret_req = 1'b0; next_edge(); next_edge(); end
    #(1.0 + rnd(71) / 10.0);              // 3 to 10 ns after the edge
    rst_n = 1'b0;
    if (mode != 2) ret_req = 1'b0;
    #(3 * T) rst_n = 1'b1;
    if (mode == 2) begin
      wait_ack();
      ok(re - re_ret_fell >= 1, "bench: RET not re-entered after the reset");
      next_edge();
      ret_req = 1'b0;
      next_edge();
    end
    access(0, known_word(), rnd(16), 0);
    access(1, rnd(64), rnd(16), 0);
  endtask

  // ---- the run ----------------------------------------------------------------------------------------
  int perm[64];
  initial begin
    int j, t;
    logic [5:0] a;
    // power-up: everything unknown, reset from 3 ns, held three cycles
    #3 rst_n = 1'b0;
    #(3 * T) rst_n = 1'b1;
    req = 1'b0;
    ret_req = 1'b0;
    @(posedge clk); #2;
    // every word written, in a shuffled order
    for (int k = 0; k < 64; k++) perm[k] = k;
    for (int k = 63; k > 0; k--) begin j = rnd(k + 1); t = perm[k]; perm[k] = perm[j]; perm[j] = t; end
    for (int k = 0; k < 64; k++) access(1, perm[k], rnd(16));
    // random reads and writes
    // random reads and writes, one in sixteen followed by a retention
    for (int k = 0; k < 640; k++) begin
      if (rnd(2)) access(1, rnd(64), rnd(16));
      else begin a = known_word(); access(0, a, rnd(16)); end
      if (rnd(16) == 0) retention();
    end
    // a reset in each half cycle of a read and of a write
    for (int w = 0; w < 2; w++)
      for (int h = 0; h < 8; h++) reset_case(w[0], h);
    // a reset in retention and in the wake
    for (int m = 0; m < 3; m++) reset_ret(m);
    // every word read back
    to_rest();
    for (int k = 0; k < 64; k++) access(0, k, rnd(16), k == 0 ? 1'b0 : 1'b1);
    to_rest();
    repeat (4) @(posedge clk);
    #3;
    for (int k = 0; k < 64; k++)
      ok(wr_seen[k] && rd_seen[k], $sformatf("word %0d not both written (%0d) and read (%0d)", k, wr_seen[k], rd_seen[k]));
    ok(n_acc >= 600, $sformatf("only %0d accesses", n_acc));
    ok(u_model.n_access == n_rows, $sformatf("model counted %0d row accesses, reference %0d", u_model.n_access, n_rows));
    ok(u_model.n_ret == n_ret, $sformatf("model counted %0d retention entries, reference %0d", u_model.n_ret, n_ret));
    ok(n_ret >= 30 && n_stops >= 30, $sformatf("only %0d retentions and %0d clock stops", n_ret, n_stops));
    figures();
    $display("logic bench: end of run at %0.1f ns: %0d accesses (%0d back to back, %0d reads compared), %0d stray req pulses, %0d resets, %0d retentions (%0d after a back-to-back repeat), %0d clock stops",
             $realtime, n_acc, n_b2b, n_reads, n_stray, n_resets, n_ret, n_wake_b2b, n_stops);
    $finish(0);
  end

  task automatic figures();
    if (u_model.n_errors > 0) report($sformatf("the model counted %0d pin-check errors", u_model.n_errors));
    if (n_printed > 200) $display("FAIL (%0d more failure lines not printed)", n_printed - 200);
    $display("failures = %0d", n_fail + u_model.n_errors + n_mismatch);
    $display("checks = %0d", n_check);
    $display("reset_unknowns = %0d", reset_unknowns);
  endtask

  initial begin
    #2_000_000;
    n_fail++;
    report("time-out: the run did not reach its end in 2 ms of simulated time");
    figures();
    $finish(0);
  end
endmodule
