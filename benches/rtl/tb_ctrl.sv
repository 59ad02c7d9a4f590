// Self-checking Icarus bench of the access controller on its own.
`timescale 1ns/1ps
module tb_ctrl;
  localparam real T = 25.0;

  logic clk = 1'b0, rst_n, req = 1'b0, wr = 1'b0, ret_req = 1'b0;  // rst_n unknown at power-up, low from 0.5 ns
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0, Q = 4'd0;
  wire  [3:0] rdata, D;
  wire  [5:0] A;
  wire        done, busy, CE, PCH, WLE, SAE, WE, ret_ack, ready, RET;

  cavsel_ctrl dut (.*);
  // Checks, half cycle by half cycle, the controller's edge sequence for reads and
  // writes from idle, back-to-back accesses with req held through the previous access, req pulses
  // while busy (ignored), and a reset asserted in each half cycle of a read and of a write: WLE, WE,
  // SAE and PCH at rest at once, every output known and at rest after reset, A/D/CE changing only
  // with WLE at 0 for a clock or more, and a full access after each reset.
  // Retention, half cycle by half cycle as well: RET and ret_ack against a reference (RET after a
  // rising edge = ret_req at it and busy = 0 before it), ready (1 after an edge only if RET was 0
  // after it and the three before), busy 0 and the macro pins at rest through retention and the
  // wake, with the clock stopped in both (held low and held high, with no output changing while it
  // is stopped); an access in flight that finishes before RET rises, req and ret_req together at an
  // idle edge (retention wins, the held req starts only at the fourth edge after RET's fall), a
  // back-to-back access at a done edge with ret_req high, ret_req raised again in the wake, a
  // ret_req that the clock stop keeps from being seen (ret_ack stays 0), and a reset in retention
  // and in the wake (RET, ret_ack, ready at 0 at once; ready back at the third edge after release,
  // the first access at the fourth).
  // Run: iverilog -g2012 -o build/rtl/tb_ctrl.vvp rtl/cavsel_ctrl.sv benches/rtl/tb_ctrl.sv && vvp build/rtl/tb_ctrl.vvp
  // Last line: "N passed, N failed".

  bit run = 1'b1;                         // the clock runs (cleared: it holds its level)
  always #(T/2) if (run) clk = ~clk;      // rising edges at 12.5 + 25 k ns

  int npass = 0, nfail = 0;
  task automatic ok(input bit cond, input string what);
    if (cond) npass++;
    else begin
      nfail++;
      $display("FAIL t=%0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- schedule of expected accesses, by rising-edge index --------------------------------------
  // (parallel arrays: Icarus has no queues of structs)
  localparam int NS = 16;
  int         ns = 0;                      // accesses in the schedule
  int         s_[NS];                      // C0 edge
  bit         w_[NS], hold_[NS];           // write; req raised while the previous access runs
  int         from_[NS];                   // req raised from this edge (its C0 edge unless earlier)
  logic [5:0] a_[NS];
  logic [3:0] d_[NS], q_[NS];              // write data; Q the macro gives in a read
  int         noise[NS];                   // edges where a stray req (while busy) must be ignored
  int         nn = 0;
  int   re = -1;                           // index of the last rising edge
  bit   chk = 1'b0;                        // the sequence checker is on
  bit   early = 1'b0;                      // req for access 0 is held from before its C0 edge

  // retention reference: RET expected after each of the last four rising edges (rh[0] the last)
  bit   rh[4] = '{0, 0, 0, 0};
  bit   rref = 1'b1;                       // the reference runs (reset clears rh where a bench needs it)
  function automatic bit busy_before(input int n);   // an access in C0..C3 after edge n-1
    for (int k = 0; k < ns; k++) if (s_[k] <= n - 1 && n - 1 <= s_[k] + 3) return 1;
    return 0;
  endfunction
  always @(posedge clk) begin
    re = re + 1;
    if (rref) begin
      rh[3] = rh[2]; rh[2] = rh[1]; rh[1] = rh[0];
      rh[0] = (ret_req === 1'b1) && !busy_before(re);
    end
  end

  // expected outputs for half-cycle index hx (2*re after a rising edge, 2*re+1 after a falling one)
  task automatic check_half(input int hx);
    int i, h;
    logic [5:0] ea; logic [3:0] ed, er;
    bit inacc;
    inacc = 0; ea = 0; ed = 0; er = 0; h = 0;
    for (int k = 0; k < ns; k++) begin
      if (2*s_[k] <= hx) begin
        ea = a_[k]; ed = d_[k];
        if (!w_[k] && hx >= 2*s_[k] + 6) er = q_[k];
        if (hx - 2*s_[k] <= 7) begin inacc = 1; i = k; h = hx - 2*s_[k]; end
      end
    end
    ok(((^{A, D, CE, PCH, WLE, SAE, WE, RET, rdata, done, busy, ret_ack, ready}) !== 1'bx), $sformatf("unknown output, half %0d: A D CE PCH WLE SAE WE RET rdata done busy ret_ack ready = %h %h %b%b%b%b%b%b %h %b%b%b%b", hx, A, D, CE, PCH, WLE, SAE, WE, RET, rdata, done, busy, ret_ack, ready));
    ok(RET === rh[0] && ret_ack === rh[0], $sformatf("RET/ret_ack = %b/%b, expected %b (half %0d)", RET, ret_ack, rh[0], hx));
    ok(ready === !(rh[0] | rh[1] | rh[2] | rh[3]), $sformatf("ready = %b, expected %b (half %0d, RET after the last four edges %b%b%b%b)", ready, !(rh[0] | rh[1] | rh[2] | rh[3]), hx, rh[0], rh[1], rh[2], rh[3]));
    ok(A === ea && D === ed, $sformatf("A/D = %h/%h, expected %h/%h (half %0d)", A, D, ea, ed, hx));
    ok(rdata === er, $sformatf("rdata = %h, expected %h (half %0d)", rdata, er, hx));
    if (inacc) begin
      ok(CE === 1'b1 && busy === 1'b1, $sformatf("CE/busy not 1 in access, h=%0d", h));
      ok(PCH === !(h >= 3 && h <= 6), $sformatf("PCH = %b at h=%0d", PCH, h));
      ok(WLE === (h == 3 || h == 4), $sformatf("WLE = %b at h=%0d", WLE, h));
      ok(SAE === (!w_[i] && (h == 4 || h == 5)), $sformatf("SAE = %b at h=%0d (w=%0d)", SAE, h, w_[i]));
      ok(WE === (w_[i] && h >= 2 && h <= 5), $sformatf("WE = %b at h=%0d (w=%0d)", WE, h, w_[i]));
      ok(done === (h == 6 || h == 7), $sformatf("done = %b at h=%0d", done, h));
    end else begin
      ok({CE, PCH, WLE, SAE, WE, done, busy} === 7'b0100000,
         $sformatf("not at rest between accesses, half %0d: CE PCH WLE SAE WE done busy = %b", hx,
                   {CE, PCH, WLE, SAE, WE, done, busy}));
    end
  endtask

  always @(posedge clk) begin #1; if (chk) check_half(2*re); end
  always @(negedge clk) begin #1; if (chk) check_half(2*re + 1); end

  // ---- stimulus: req, fields and Q set at each falling edge for the next rising edge ------------
  always @(negedge clk) begin
    int n; bit set;
    n = re + 1; set = 0;
    for (int k = 0; k < ns; k++) begin
      if (s_[k] == n || (hold_[k] && k > 0 && s_[k-1] < n && n < s_[k]) || (early && k == 0 && n < s_[k])
          || (from_[k] <= n && n < s_[k])) begin
        req <= 1'b1; wr <= w_[k]; addr <= a_[k]; wdata <= d_[k]; set = 1;
      end
      // Q: wrong value until C2 fall, the right one from C2 fall to C3 fall only
      if (!w_[k] && re == s_[k])     Q <= ~q_[k];
      if (!w_[k] && re == s_[k] + 2) Q <=  q_[k];
      if (!w_[k] && re == s_[k] + 3) Q <= ~q_[k];
    end
    if (!set) begin
      req <= 1'b0;
      for (int k = 0; k < nn; k++) if (noise[k] == n) req <= 1'b1;
      wr <= ~wr; addr <= addr + 6'd37; wdata <= wdata + 4'd5;   // fields must not matter
    end
  end

  // ret_req at each edge: windows [rq_on, rq_off) of edge indices, set at the falling edge before
  localparam int NR = 8;
  int rq_on[NR], rq_off[NR], nr = 0;
  always @(negedge clk) begin
    int n; bit on;
    n = re + 1; on = 0;
    for (int k = 0; k < nr; k++) if (rq_on[k] <= n && n < rq_off[k]) on = 1;
    if (nr > 0) ret_req <= on;
  end

  // the clock stopped: no output may change, and busy is 0 (the clock contract)
  bit stopped = 1'b0;
  always @(A or D or CE or PCH or WLE or SAE or WE or RET or rdata or done or busy or ret_ack or ready)
    if (stopped) ok(0, $sformatf("an output changed with the clock stopped: CE PCH WLE SAE WE RET busy ret_ack ready = %b%b%b%b%b%b%b%b%b",
                                 CE, PCH, WLE, SAE, WE, RET, busy, ret_ack, ready));
  // stop the clock for len ns after the falling edge before edge n (held low) or after edge n (held
  // high); with ret_req's change at that falling edge seen only when the clock restarts
  task automatic stop_clock(input int n, input bit high, input real len);
    if (high) begin wait (re == n); #1; end
    else begin wait (re == n - 1); @(negedge clk); #1; end
    run = 1'b0; stopped = 1'b1;
    ok(busy === 1'b0, "clock stopped with busy = 1");
    #(len);
    ok(busy === 1'b0 && clk === high, "busy or clk moved while the clock was stopped");
    stopped = 1'b0;
    run = 1'b1;                           // len is whole periods: the next tick of the grid toggles
  endtask

  // ---- monitors -----------------------------------------------------------------------------------
  realtime t_wle_fell = -1.0e9, t_rst_fell = -1.0e9;
  bit mon = 1'b0;
  always @(negedge WLE) t_wle_fell = $realtime;
  always @(A or D or CE) if (mon)
    ok(WLE === 1'b0 && $realtime - t_wle_fell >= T - 0.001,
       $sformatf("A/D/CE changed %0.3f ns after WLE fell (WLE=%b)", $realtime - t_wle_fell, WLE));
  // RET rises only while idle: busy 0 before the edge, CE 0, PCH 1; it changes only at rising edges
  // (or rst_n's fall)
  logic busy_neg = 1'b1;
  always @(negedge clk) busy_neg = busy;
  always @(posedge RET) if (mon)
    ok(busy_neg === 1'b0 && CE === 1'b0 && PCH === 1'b1 && clk === 1'b1,
       $sformatf("RET rose with busy %b before the edge, CE %b, PCH %b, clk %b", busy_neg, CE, PCH, clk));
  always @(negedge RET) if (mon)
    ok(clk === 1'b1 || rst_n === 1'b0, "RET fell away from a rising edge or reset");
  // no macro input pulses shorter than half a cycle, in normal running
  realtime t_last[7];
  initial foreach (t_last[k]) t_last[k] = -1.0e9;
  logic [6:0] mac_prev = 7'b0100000;
  always @({CE, PCH, WLE, SAE, WE, RET}) if (mon && rst_n) begin
    logic [6:0] now_v; now_v = {CE, PCH, WLE, SAE, WE, RET, 1'b0};
    for (int k = 1; k < 7; k++) if (now_v[k] !== mac_prev[k]) begin
      ok($realtime - t_last[k] >= T/2 - 0.001, $sformatf("pulse of %0.3f ns on macro input %0d", $realtime - t_last[k], k));
      t_last[k] = $realtime;
    end
    mac_prev = now_v;
  end

  // ---- helpers --------------------------------------------------------------------------------------
  task automatic add(input int s, input bit w, input logic [5:0] a, input logic [3:0] d,
                     input logic [3:0] q, input bit hold = 0, input int from = -1);
    s_[ns] = s; w_[ns] = w; a_[ns] = a; d_[ns] = d; q_[ns] = q; hold_[ns] = hold;
    from_[ns] = (from < 0) ? s : from; ns++;
  endtask
  task automatic ret_window(input int on, input int off);
    rq_on[nr] = on; rq_off[nr] = off; nr++;
  endtask
  task automatic wait_edges(input int n); repeat (n) @(posedge clk); endtask

  // reset 5 ns into half cycle h (0..7) of an access; check at once and after 4 edges; release; re-run
  task automatic reset_in_phase(input bit w, input int h);
    int s;
    ns = 0; nn = 0;
    @(posedge clk); #2; s = re + 2;
    add(s, w, 6'h2a ^ h, 4'h9 ^ h, 4'h6 ^ h);
    wait (re == s + h/2);
    if (h % 2) @(negedge clk);
    #5;
    chk = 1'b0;
    rst_n = 1'b0; t_rst_fell = $realtime;
    #0.1;
    ok(WLE === 1'b0 && WE === 1'b0 && SAE === 1'b0 && PCH === 1'b1 && RET === 1'b0 && ready === 1'b0,
       $sformatf("reset in %s h=%0d: WLE WE SAE PCH RET ready = %b%b%b%b%b%b at once", w ? "write" : "read", h, WLE, WE, SAE, PCH, RET, ready));
    ns = 0;
    wait_edges(4); #1;
    ok({A, D, CE, PCH, WLE, SAE, WE, RET, rdata, done, busy, ret_ack, ready} === {6'd0, 4'd0, 6'b010000, 4'd0, 4'b0100},
       $sformatf("reset in %s h=%0d: outputs not at rest after 4 edges", w ? "write" : "read", h));
    // one full access of the other kind after the reset, checked half cycle by half cycle; in odd
    // half cycles its req is held high through the reset and its release, as a host would
    ns = 0;
    add(1 << 30, !w, 6'h15 + h, 4'h3 + h, 4'hc - h);
    early = h % 2;
    #6 rst_n = 1'b1;
    wait_edges(2); #1 ok(busy === 1'b1 && ready === 1'b0, "busy released or ready raised before the synchronised reset");
    wait_edges(1); #1 ok(busy === 1'b0 && ready === 1'b1, "busy still 1 or ready still 0 three edges after reset release");
    s = re + 1 + !early;
    s_[0] = s;
    chk = 1'b1;
    wait (re == s + 5);
    chk = 1'b0; early = 1'b0;
  endtask

  // reset in retention (mode 0: ret_req lowered with rst_n; mode 2: ret_req held through the reset)
  // or in the wake's count (mode 1, 5 ns after e1): RET, ret_ack and ready at 0 at once; after
  // release ready rises at the third edge, and a req held through the release starts at the fourth
  // (mode 2: RET rises there instead, retention winning, and the wake follows its fall)
  task automatic reset_in_retention(input int mode);
    int s;
    nr = 0;
    @(posedge clk); #2; s = re + 2;
    ret_window(s, (mode == 1) ? s + 4 : s + 1000);     // RET after s..s+3 (mode 1: falls at s+4)
    wait (re == s + ((mode == 1) ? 5 : 2)); #5;
    ok(RET === (mode != 1) && ret_ack === RET && ready === 1'b0 && busy === 1'b0,
       $sformatf("reset in retention, mode %0d: RET ret_ack ready busy %b%b%b%b before the reset", mode, RET, ret_ack, ready, busy));
    rst_n = 1'b0;
    if (mode != 2) begin nr = 0; ret_req = 1'b0; end
    #0.1;
    ok(RET === 1'b0 && ret_ack === 1'b0 && ready === 1'b0 && WLE === 1'b0 && WE === 1'b0 && SAE === 1'b0 && PCH === 1'b1,
       $sformatf("reset in retention, mode %0d: RET ret_ack ready = %b%b%b at once", mode, RET, ret_ack, ready));
    ns = 0;
    wait_edges(4); #1;
    ok({A, D, CE, PCH, WLE, SAE, WE, RET, rdata, done, busy, ret_ack, ready} === {6'd0, 4'd0, 6'b010000, 4'd0, 4'b0100},
       $sformatf("reset in retention, mode %0d: outputs not at rest after 4 edges", mode));
    if (mode != 2) add(1 << 30, 1'b1, 6'h24 + mode, 4'h7 - mode, 4'h0);
    early = (mode != 2);
    #6 rst_n = 1'b1;
    for (int k = 1; k <= 4; k++) begin
      wait_edges(1); #1;
      ok(busy === (k <= 2 || (mode != 2 && k == 4)) && ready === (k == 3 || (mode != 2 && k == 4))
         && RET === (mode == 2 && k == 4) && ret_ack === RET,
         $sformatf("reset in retention, mode %0d: edge %0d after release: busy ready RET ret_ack = %b%b%b%b", mode, k, busy, ready, RET, ret_ack));
      ok(CE === (mode != 2 && k == 4), $sformatf("reset in retention, mode %0d: CE %b at edge %0d after release", mode, CE, k));
      if (k == 3 && mode != 2) begin
        // the access held from before the release starts at the fourth edge: checked from here
        s_[0] = re + 1; rh = '{0, 0, 0, 0}; chk = 1'b1;
      end
    end
    if (mode == 2) begin
      nr = 0; @(negedge clk) ret_req = 1'b0;      // RET falls at the fifth edge; ready after the eighth
      for (int k = 5; k <= 8; k++) begin
        wait_edges(1); #1;
        ok(RET === 1'b0 && ret_ack === 1'b0 && ready === (k == 8) && busy === 1'b0,
           $sformatf("reset in retention, mode 2: edge %0d after release: RET ret_ack ready busy = %b%b%b%b", k, RET, ret_ack, ready, busy));
      end
      rh = '{0, 0, 0, 0};
    end else begin
      s = s_[0] + 5;
      wait (re == s);
    end
    chk = 1'b0; early = 1'b0;
  endtask

  // ---- the run --------------------------------------------------------------------------------------
  initial begin
    int s;
    // power-up with the clock running: the four forced outputs are known at once, all by edge 3
    #0.5 rst_n = 1'b0;
    #0.5;
    ok(WLE === 1'b0 && WE === 1'b0 && SAE === 1'b0 && PCH === 1'b1 && RET === 1'b0 && ret_ack === 1'b0 && ready === 1'b0,
       "forced outputs not at rest at power-up reset");
    wait_edges(3); #1;
    ok(((^{A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy}) !== 1'bx), "unknown output three edges into reset");
    ok({A, D, CE, PCH, WLE, SAE, WE, RET, rdata, done, busy, ret_ack, ready} === {6'd0, 4'd0, 6'b010000, 4'd0, 4'b0100}, "not at rest in reset");
    #5 rst_n = 1'b1;
    wait_edges(3); #2;
    mon = 1'b1; chk = 1'b1;

    // a read, then a write, from idle, each with a stray req in C1, C2 or C3 that must be ignored
    s = re + 2;
    add(s, 0, 6'd5, 4'h0, 4'ha);       noise[nn++] = s + 1;
    add(s + 6, 1, 6'd42, 4'hc, 4'h0);  noise[nn++] = s + 6 + 2;
    add(s + 12, 0, 6'd63, 4'h0, 4'h5); noise[nn++] = s + 12 + 3;
    // back to back: req held high through the previous access, four accesses with no gap
    add(s + 18, 1, 6'd0,  4'h5, 4'h0);
    add(s + 22, 0, 6'd0,  4'h0, 4'h3, 1);
    add(s + 26, 1, 6'd63, 4'ha, 4'h0, 1);
    add(s + 30, 0, 6'd63, 4'h0, 4'hc, 1);
    // and a stray req pulse after the last one ends would start a new access: none here
    wait (re == s + 40);
    chk = 1'b0;

    // retention, checked half cycle by half cycle against the schedule (continued: A, D and rdata
    // hold the last access's) and the RET reference
    nr = 0;
    @(posedge clk); #2; s = re + 2;
    chk = 1'b1;
    // an access in flight finishes first (RET rises at s+5, the first edge with busy 0 before it);
    // the clock stops in retention (held low) and twice in the wake (held high after e1, then low);
    // the access requested from e1 is not taken before e4 = s+16
    add(s, 0, 6'd9, 4'h0, 4'h6);
    ret_window(s + 1, s + 12);
    add(s + 16, 1, 6'd33, 4'hb, 4'h0, 0, s + 13);
    // req and ret_req together at an idle edge, s+22: retention wins for one cycle; the req held from
    // there starts at e4 = s+27
    ret_window(s + 22, s + 23);
    add(s + 27, 0, 6'd50, 4'h0, 4'h9, 0, s + 22);
    // ret_req at a done edge with a back-to-back req: the access starts at s+37 and RET rises at s+42
    // after it; RET falls at s+45, rises again in the wake at s+47 (e2) and falls at s+50
    add(s + 33, 1, 6'd2, 4'h4, 4'h0);
    add(s + 37, 0, 6'd2, 4'h0, 4'h4, 1);
    ret_window(s + 36, s + 45);
    ret_window(s + 47, s + 50);
    add(s + 54, 1, 6'd61, 4'h1, 4'h0, 0, s + 51);
    // ret_req raised at the falling edge before s+60 and the clock stopped there: ret_ack stays 0
    // until the clock restarts
    ret_window(s + 60, s + 62);
    add(s + 66, 0, 6'd61, 4'h0, 4'h1, 0, s + 63);
    stop_clock(s + 8, 0, 2000.0);
    ok(RET === 1'b1 && ret_ack === 1'b1 && ready === 1'b0, "retention not held over the clock stop");
    stop_clock(s + 13, 1, 1000.0);
    stop_clock(s + 14, 0, 500.0);
    ok(req === 1'b1 && ready === 1'b0 && busy === 1'b0, "the wake's req not held over the clock stop");
    wait (re == s + 59); @(negedge clk); #1;
    ok(ret_req === 1'b1, "bench: ret_req not raised before s+60");
    run = 1'b0; stopped = 1'b1;
    #(1000.0);
    ok(ret_ack === 1'b0 && RET === 1'b0, "ret_ack or RET rose with the clock stopped");
    stopped = 1'b0; run = 1'b1;
    wait (re == s + 72);
    chk = 1'b0; nr = 0; ret_req = 1'b0;

    // reset in retention and in the wake
    for (int m = 0; m < 3; m++) reset_in_retention(m);

    // reset in each half cycle of a read and of a write
    for (int w = 0; w < 2; w++)
      for (int h = 0; h < 8; h++) reset_in_phase(w[0], h);

    $display("%0d passed, %0d failed", npass, nfail);
    $finish(0);
  end

  initial begin #200000; $display("FAIL: time-out"); $display("%0d passed, %0d failed", npass, nfail + 1); $finish(0); end
endmodule
