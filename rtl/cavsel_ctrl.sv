// Access controller of the CAVSEL macro: one read or write of four 40 MHz cycles, and the
// retention handshake.
`timescale 1ns/1ps
module cavsel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       req,
  input  logic       wr,
  input  logic [5:0] addr,
  input  logic [3:0] wdata,
  input  logic       ret_req, // retention request, a level held by the host
  input  logic [3:0] Q,       // macro data out, held by its output latch after SAE falls
  output logic [3:0] rdata,
  output logic       done,
  output logic       busy,
  output logic       ret_ack, // 1 while RET is 1
  output logic       ready,   // an access may start: not in reset, retention or the wake count
  output logic [5:0] A,
  output logic [3:0] D,
  output logic       CE,
  output logic       PCH,     // precharge, active low at the macro: 1 = precharging
  output logic       WLE,
  output logic       SAE,
  output logic       WE,
  output logic       RET      // retention, active high: the macro's array ground is raised
);
  // Clock 40 MHz (T = 25 ns); one access is four cycles C0..C3 (100 ns). Every macro-side output
  // (A, D, CE, PCH, WLE, SAE, WE, RET) is the Q of its own flop,
  // with its D input decoded ahead of it from a Gray-coded phase count, so no decode glitch reaches
  // the macro. CE, A, D, SAE, WE, RET change on rising edges; PCH and WLE on falling
  // edges, PCH falling and WLE rising on the same edge.
  //
  //   edge      read                               write
  //   C0 rise   A, D <= addr, wdata; CE = 1        same
  //   C1 rise                                      WE = 1
  //   C1 fall   PCH = 0, WLE = 1                   same
  //   C2 rise   SAE = 1
  //   C2 fall   WLE = 0                            WLE = 0
  //   C3 rise   SAE = 0; rdata <= Q; done = 1      WE = 0; done = 1
  //   C3 fall   PCH = 1                            same
  //   next rise CE = 0 unless another access starts there (back to back)
  //
  // Handshake: an access starts at a rising edge where req = 1, ready = 1 and (busy = 0 or
  // done = 1); that edge is its C0 and registers wr, addr and wdata. req at any other edge is
  // ignored, not queued. done is 1 for exactly one cycle, C3, and a req held through C3 starts the
  // next access with no gap (when ready). busy is 1 from C0 through C3, and also while the
  // synchronised reset holds the sequencer; nothing else sets it. Between accesses A and D keep
  // their last value (CE = 0 selects nothing); only reset clears them.
  //
  // Retention (RET, a rising-edge flop like CE): RET follows ret_req at rising edges where busy = 0,
  // so it rises only while idle. An access in flight finishes first (its done edge may still start
  // a back-to-back access), and RET rises at the first rising edge with ret_req = 1 and busy = 0;
  // at such an edge with req = 1 too, retention wins and the access does not start (req is not
  // queued). ret_ack is registered from RET's D input (synthesis shares RET's flop, with a buffer
  // for each port), so it is 1 exactly while RET is 1: a host that raises ret_req and stops its
  // clock sees whether retention was entered. RET falls at the first rising edge with ret_req = 0
  // (e0); the wake then counts rising edges, and the fourth after RET fell (e4) is the first that can
  // start an access: RET's fall to that edge's CE is 100 ns against the macro's 50 ns wake.
  //
  //   rising edge                      ret_req  RET/ret_ack  ready  busy  CE
  //   r: ret_req = 1, busy = 0 before  1        1            0      0     0    entry
  //   (clock stopped: nothing moves)   1        1            0      0     0
  //   e0: first with ret_req = 0       0        0            0      0     0    exit
  //   e1, e2 (clock may stop again)    0        0            0      0     0    wake count
  //   e3                               0        0            1      0     0
  //   e4: req = 1 (held from e0 on)    0        0            1      1     1    C0 of the first access
  //
  // ready is 1 when an access would be accepted at the next rising edge (with busy = 0 or done = 1):
  // it is 0 from rst_n's fall until the third rising edge after release (the edge where busy falls),
  // and from RET's rise until e3 of the wake; 1 otherwise, through accesses too. The clock may stop
  // whenever busy = 0, in retention and in the wake as well: the wake counts edges, not time.
  //
  // Reset (rst_n, active low, asynchronous; hold it low for at least two clock cycles):
  // - rst_n low forces WLE = 0, WE = 0, SAE = 0, PCH = 1, RET = 0, ret_ack = 0 and ready = 0 at once,
  //   with no clock: the open row closes, precharge returns, the array ground returns to VSS (the
  //   macro never stays in retention through a reset) and no access starts.
  // - A, D, CE and the sequencer are cleared only by the reset after it has passed two rising-edge
  //   flops (rs1, srst_n), so they change at least one clock after the wordline has fallen and a
  //   reset in mid-access never opens another row on bitlines that still hold a row's data.
  // - Release is synchronised by the same two flops. The flops forced at once are released by rst_n
  //   directly: while srst_n still holds the sequencer their D inputs equal their reset values.
  //   The wake count restarts at release: ready rises at the third rising edge after it and the
  //   first access starts at the fourth, as after RET's fall (the first two edges are the
  //   synchroniser's; RET fell with rst_n, before them).
  // - With the clock running, every output is known by the third rising edge after rst_n falls.
  // Clock contract: the clock stops only while busy = 0.
  // Gray-coded phase: C0 -> C1 -> C2 -> C3 -> C0 changes one bit a step.
  localparam logic [1:0] C0 = 2'b00, C1 = 2'b01, C2 = 2'b11, C3 = 2'b10;

  function automatic logic [1:0] next_phase(input logic [1:0] p);
    case (p)
      C0:      next_phase = C1;
      C1:      next_phase = C2;
      C2:      next_phase = C3;
      default: next_phase = C0;
    endcase
  endfunction

  // Reset synchroniser of plain flops: assertion and release both pass two rising edges.
  logic rs1, srst_n;
  always_ff @(posedge clk) begin
    rs1    <= rst_n;
    srst_n <= rs1;
  end

  logic       act;                    // an access is in C0..C3
  logic [1:0] ph;                     // its phase
  logic       wr_q;                   // it is a write
  logic [1:0] wk;                     // wake: rising edges left before ready rises

  // this rising edge is C0 of a new access; at an idle edge ret_req wins over req
  wire start = req & ready & (done | (~busy & ~ret_req));
  wire stay  = act & (ph != C3);      // the access goes on past this edge
  wire ret_d = ret_req & ~busy;       // RET after this edge: busy is 0 all through retention
  // 3 while RET is high and at e0, then one less an edge down to 0 (ready rises with 0, at e3)
  wire [1:0] wk_d = (ret_d | RET) ? 2'd3 : (wk - {1'b0, wk != 2'd0});

  // Sequencer and rising-edge macro inputs cleared by the synchronised reset.
  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) begin
      act   <= 1'b0;
      ph    <= C0;
      wr_q  <= 1'b0;
      A     <= 6'd0;
      D     <= 4'd0;
      CE    <= 1'b0;
      busy  <= 1'b1;                  // not ready while the sequencer is held
      done  <= 1'b0;
      rdata <= 4'd0;
      wk    <= 2'd0;                  // the reset synchroniser's two edges stand for the wake's first two
    end else begin
      if (start) begin
        act  <= 1'b1;
        ph   <= C0;
        wr_q <= wr;
        A    <= addr;
        D    <= wdata;
      end else if (act) begin
        ph   <= next_phase(ph);
        act  <= stay;
      end
      CE   <= start | stay;
      busy <= start | stay;
      done <= act & (ph == C2);                          // high in C3
      if (act & (ph == C2) & ~wr_q) rdata <= Q;          // registered at C3 rise
      wk   <= wk_d;
    end
  end

  // Rising-edge macro inputs forced off by rst_n at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      SAE <= 1'b0;
      WE  <= 1'b0;
    end else begin
      SAE <= act & ~wr_q & (ph == C1);                   // high in C2
      WE  <= act &  wr_q & ((ph == C0) | (ph == C1));    // high in C1 and C2
    end
  end

  // Retention and its host outputs, forced off by rst_n at once (RET is a macro input).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      RET     <= 1'b0;
      ret_ack <= 1'b0;
      ready   <= 1'b0;
    end else begin
      RET     <= ret_d;
      ret_ack <= ret_d;
      ready   <= srst_n & ~ret_d & (wk_d == 2'd0);       // 0 while srst_n holds, in retention, e0..e2
    end
  end

  // Falling-edge macro inputs forced to rest by rst_n at once.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      PCH <= 1'b1;
      WLE <= 1'b0;
    end else begin
      PCH <= ~(act & ph[0]);                             // 0 from C1 fall to C3 fall (C1, C2 have ph[0] = 1)
      WLE <= act & (ph == C1);                           // 1 from C1 fall to C2 fall
    end
  end
endmodule
