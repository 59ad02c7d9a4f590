// Self-checking Icarus bench of the access controller on its own.
`timescale 1ns/1ps
module tb_ctrl;
  localparam real T = 25.0;

  logic clk = 1'b0, rst_n, req = 1'b0, wr = 1'b0;    // rst_n unknown at power-up, low from 0.5 ns
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0, Q = 4'd0;
  wire  [3:0] rdata, D;
  wire  [5:0] A;
  wire        done, busy, CE, PCH, WLE, SAE, WE;

  cavsel_ctrl dut (.*);
  // Checks, half cycle by half cycle, the controller's edge sequence for reads and
  // writes from idle, back-to-back accesses with req held through the previous access, req pulses
  // while busy (ignored), and a reset asserted in each half cycle of a read and of a write: WLE, WE,
  // SAE and PCH at rest at once, every output known and at rest after reset, A/D/CE changing only
  // with WLE at 0 for a clock or more, and a full access after each reset.
  // Run: iverilog -g2012 -o build/rtl/tb_ctrl.vvp rtl/cavsel_ctrl.sv benches/rtl/tb_ctrl.sv && vvp build/rtl/tb_ctrl.vvp
  // Last line: "N passed, N failed".

  always #(T/2) clk = ~clk;               // rising edges at 12.5 + 25 k ns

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
  logic [5:0] a_[NS];
  logic [3:0] d_[NS], q_[NS];              // write data; Q the macro gives in a read
  int         noise[NS];                   // edges where a stray req (while busy) must be ignored
  int         nn = 0;
  int   re = -1;                           // index of the last rising edge
  bit   chk = 1'b0;                        // the sequence checker is on
  bit   early = 1'b0;                      // req for access 0 is held from before its C0 edge

  always @(posedge clk) re = re + 1;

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
    ok(((^{A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy}) !== 1'bx), $sformatf("unknown output, half %0d: A D CE PCH WLE SAE WE rdata done busy = %h %h %b%b%b%b%b %h %b%b", hx, A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy));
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
      if (s_[k] == n || (hold_[k] && k > 0 && s_[k-1] < n && n < s_[k]) || (early && k == 0 && n < s_[k])) begin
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

  // ---- monitors -----------------------------------------------------------------------------------
  realtime t_wle_fell = -1.0e9, t_rst_fell = -1.0e9;
  bit mon = 1'b0;
  always @(negedge WLE) t_wle_fell = $realtime;
  always @(A or D or CE) if (mon)
    ok(WLE === 1'b0 && $realtime - t_wle_fell >= T - 0.001,
       $sformatf("A/D/CE changed %0.3f ns after WLE fell (WLE=%b)", $realtime - t_wle_fell, WLE));
  // no macro input pulses shorter than half a cycle, in normal running
  realtime t_last[7];
  initial foreach (t_last[k]) t_last[k] = -1.0e9;
  logic [6:0] mac_prev = 7'b0100000;
  always @({CE, PCH, WLE, SAE, WE}) if (mon && rst_n) begin
    logic [6:0] now_v; now_v = {CE, PCH, WLE, SAE, WE, 2'b00};
    for (int k = 2; k < 7; k++) if (now_v[k] !== mac_prev[k]) begin
      ok($realtime - t_last[k] >= T/2 - 0.001, $sformatf("pulse of %0.3f ns on macro input %0d", $realtime - t_last[k], k));
      t_last[k] = $realtime;
    end
    mac_prev = now_v;
  end

  // ---- helpers --------------------------------------------------------------------------------------
  task automatic add(input int s, input bit w, input logic [5:0] a, input logic [3:0] d,
                     input logic [3:0] q, input bit hold = 0);
    s_[ns] = s; w_[ns] = w; a_[ns] = a; d_[ns] = d; q_[ns] = q; hold_[ns] = hold; ns++;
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
    ok(WLE === 1'b0 && WE === 1'b0 && SAE === 1'b0 && PCH === 1'b1,
       $sformatf("reset in %s h=%0d: WLE WE SAE PCH = %b%b%b%b at once", w ? "write" : "read", h, WLE, WE, SAE, PCH));
    ns = 0;
    wait_edges(4); #1;
    ok({A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy} === {6'd0, 4'd0, 5'b01000, 4'd0, 2'b01},
       $sformatf("reset in %s h=%0d: outputs not at rest after 4 edges", w ? "write" : "read", h));
    // one full access of the other kind after the reset, checked half cycle by half cycle; in odd
    // half cycles its req is held high through the reset and its release, as a host would
    ns = 0;
    add(1 << 30, !w, 6'h15 + h, 4'h3 + h, 4'hc - h);
    early = h % 2;
    #6 rst_n = 1'b1;
    wait_edges(2); #1 ok(busy === 1'b1, "busy released before the synchronised reset");
    wait_edges(1); #1 ok(busy === 1'b0, "busy still 1 three edges after reset release");
    s = re + 1 + !early;
    s_[0] = s;
    chk = 1'b1;
    wait (re == s + 5);
    chk = 1'b0; early = 1'b0;
  endtask

  // ---- the run --------------------------------------------------------------------------------------
  initial begin
    int s;
    // power-up with the clock running: the four forced outputs are known at once, all by edge 3
    #0.5 rst_n = 1'b0;
    #0.5;
    ok(WLE === 1'b0 && WE === 1'b0 && SAE === 1'b0 && PCH === 1'b1, "forced outputs not at rest at power-up reset");
    wait_edges(3); #1;
    ok(((^{A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy}) !== 1'bx), "unknown output three edges into reset");
    ok({A, D, CE, PCH, WLE, SAE, WE, rdata, done, busy} === {6'd0, 4'd0, 5'b01000, 4'd0, 2'b01}, "not at rest in reset");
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

    // reset in each half cycle of a read and of a write
    for (int w = 0; w < 2; w++)
      for (int h = 0; h < 8; h++) reset_in_phase(w[0], h);

    $display("%0d passed, %0d failed", npass, nfail);
    $finish(0);
  end

  initial begin #200000; $display("FAIL: time-out"); $display("%0d passed, %0d failed", npass, nfail + 1); $finish(0); end
endmodule
