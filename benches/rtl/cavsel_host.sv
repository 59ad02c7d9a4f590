// Bench-side host of the access controller for ngspice's d_cosim, running an access program.
`timescale 1ns/1ps
module cavsel_host (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [3:0] Q,
  output wire [5:0] A,
  output wire [3:0] D,
  output wire       CE,
  output wire       PCH,
  output wire       WLE,
  output wire       SAE,
  output wire       WE,
  output wire       RET,
  output wire [3:0] rdata,
  output wire       done,
  output wire       busy,
  output wire       ret_ack,
  output wire       ready,
  output reg        fin
);
  // Holds cavsel_ctrl and a sequencer that runs an access program named by the plusarg
  // +prog:FILE (ngspice's parser rejects '=' inside sim_args, so the plusarg uses ':'; it also
  // lower-cases sim_args, so FILE is taken relative to the working directory and must be lower case).
  // Program lines: "W addr data" (write), "R addr expect" (read and compare), "I n" (n idle cycles,
  // counted while the controller is not busy), "S n" (retention: ret_req held until ret_ack has been
  // seen high at n rising edges); addr decimal 0..63, data and expect one hex digit, n decimal
  // (S: n >= 1); '#' starts a comment. An idle cycle is one the controller spends at rest. Each
  // access is requested as soon as the controller can take it (busy = 0 or done = 1, the
  // controller's handshake) and its req is held until the controller accepts it (which it does only
  // with ready = 1); fin rises one edge after the last access has completed, except that in a
  // program without an S op whose last access follows an idle gap, fin rises as that access begins
  // (doc/failures.md, open). Read errors are printed by $display.
  // S n: at the first rising edge where the last access has completed (busy = 0 or done = 1) the host
  // raises ret_req; RET and ret_ack rise at the next edge. The host holds ret_req until it has seen
  // ret_ack high at n rising edges, lowers it, and ends the op at the edge where it sees ret_ack low
  // again (RET fell at the edge before); the next op follows at once, and an access after it is
  // requested and held through the controller's wake until ready lets it start. The clock may stop
  // anywhere in the op (busy = 0): ret_ack edges are counted, not time. A reset in the op restarts it.
  // d_cosim ports: inputs, then outputs, each vector most significant bit first.
  // adc_bridge gives x between its 0.3 and 0.7 vdd thresholds, and 0->x->1 would be two rising
  // edges: each input keeps its last known level (the thresholds act as hysteresis).
  logic       clk_k = 1'b0, rst_k = 1'b1;
  logic [3:0] q_k = 4'd0;
  always @(clk)   if (clk === 1'b0 || clk === 1'b1) clk_k = clk;
  always @(rst_n) if (rst_n === 1'b0 || rst_n === 1'b1) rst_k = rst_n;
  // rst_k starts at 1 so that a pin that is low from time 0 still gives the falling edge the
  // controller's asynchronous reset acts on
  initial #0.001 if (rst_n === 1'b0) rst_k = 1'b0;
  for (genvar b = 0; b < 4; b++) begin : g_q
    always @(Q[b]) if (Q[b] === 1'b0 || Q[b] === 1'b1) q_k[b] = Q[b];
  end

  logic       req = 1'b0, wr = 1'b0, ret_req = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0;

  cavsel_ctrl u_ctrl (
    .clk(clk_k), .rst_n(rst_k), .req(req), .wr(wr), .addr(addr), .wdata(wdata), .ret_req(ret_req),
    .Q(q_k), .rdata(rdata), .done(done), .busy(busy), .ret_ack(ret_ack), .ready(ready),
    .A(A), .D(D), .CE(CE), .PCH(PCH), .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET));

  // ---- program reader ---------------------------------------------------------------------------
  string path;
  integer fd = 0;
  logic       op_valid = 1'b0;          // an op is loaded
  logic [7:0] op_kind = 8'h00;          // "W", "R", "I" or "S"
  integer     op_n = 0;                 // idle cycles left, or ret_ack edges left (S)
  integer     s_ph = 0;                 // S: 0 waits for idle, 1 holds ret_req, 2 waits for ret_ack low
  logic       s_seen = 1'b0;            // the program has an S op: fin waits for its last access
  logic [3:0] op_val = 4'd0;            // write data or read expect
  logic       eof = 1'b0;
  integer     n_acc = 0, n_err = 0, n_ret = 0;

  initial begin
    fin = 1'b0;
    if (!$value$plusargs("prog:%s", path)) begin
      $display("cavsel_host: ERROR: no +prog:FILE plusarg; nothing is run and fin stays low");
    end else begin
      fd = $fopen(path, "r");
      if (fd == 0) $display("cavsel_host: ERROR: cannot open program %0s; fin stays low", path);
    end
  end

  // load the next op into req/wr/addr/wdata or the idle count; at the end, set eof
  task automatic next_op;
    string line;
    integer r, a, v, i;
    byte c;
    op_valid = 1'b0;
    req = 1'b0;
    while (!op_valid && !eof) begin
      if ($feof(fd) || $fgets(line, fd) == 0) begin
        eof = 1'b1;
      end else begin
        i = 0;
        while (i < line.len() && (line[i] == " " || line[i] == "\t")) i++;
        c = (i < line.len()) ? line[i] : "#";
        if (c == "W" || c == "w" || c == "R" || c == "r") begin
          r = $sscanf(line.substr(i + 1, line.len() - 1), "%d %h", a, v);
          if (r != 2 || a < 0 || a > 63) $display("cavsel_host: ERROR: bad line: %0s", line);
          else begin
            op_valid = 1'b1; op_kind = (c == "W" || c == "w") ? "W" : "R";
            req = 1'b1; wr = (op_kind == "W"); addr = a[5:0];
            wdata = (op_kind == "W") ? v[3:0] : 4'd0; op_val = v[3:0];
          end
        end else if (c == "I" || c == "i") begin
          r = $sscanf(line.substr(i + 1, line.len() - 1), "%d", a);
          if (r != 1 || a < 0) $display("cavsel_host: ERROR: bad line: %0s", line);
          else if (a > 0) begin op_valid = 1'b1; op_kind = "I"; op_n = a; end
        end else if (c == "S" || c == "s") begin
          r = $sscanf(line.substr(i + 1, line.len() - 1), "%d", a);
          if (r != 1 || a < 1) $display("cavsel_host: ERROR: bad line: %0s", line);
          else begin op_valid = 1'b1; op_kind = "S"; op_n = a; s_ph = 0; s_seen = 1'b1; end
        end else if (!(c == "#" || c == "\n" || c == "\r")) begin
          $display("cavsel_host: ERROR: bad line: %0s", line);
        end
      end
    end
  endtask

  // the controller's outputs and the handshake as they stand just before the next rising edge
  // (they change only on rising edges; req changes just after one)
  logic done_q = 1'b0, busy_q = 1'b1, acc_q = 1'b0, ack_q = 1'b0;
  logic [3:0] rdata_q = 4'd0;
  always @(negedge clk_k) begin
    done_q  <= done;
    busy_q  <= busy;
    rdata_q <= rdata;
    ack_q   <= ret_ack;
    acc_q   <= req & ready & (done | (~busy & ~ret_req));   // the controller's start
  end

  // ---- sequencer: acts at each rising edge, after the controller has sampled its inputs ---------
  logic       started = 1'b0;           // the program has been opened past reset
  logic       pend_rd = 1'b0;           // the access in flight is a read
  logic [3:0] pend_exp = 4'd0;
  logic       inflight = 1'b0;          // an access was taken and its done not yet seen

  always @(posedge clk_k) begin
    #0.001;                             // after the controller's flops have taken this edge
    if (!rst_k || fd == 0) begin
      req = 1'b0;
      ret_req = 1'b0;
      inflight = 1'b0;
      if (op_valid && op_kind == "S") s_ph = 0;
    end else begin
      // done seen high at this edge: the access in flight has completed, rdata is valid
      if (done_q) begin
        if (pend_rd) begin
          if (rdata_q !== pend_exp) begin
            n_err = n_err + 1;
            $display("cavsel_host: read error at %0.3f ns: rdata %h, expected %h", $realtime, rdata_q, pend_exp);
          end
        end
        pend_rd = 1'b0;
        inflight = 1'b0;
      end
      if (!started) begin
        started = 1'b1;
        next_op;
      end else if (op_valid && (op_kind == "W" || op_kind == "R") && acc_q) begin
        // the controller took this access at this edge
        n_acc = n_acc + 1;
        inflight = 1'b1;
        pend_rd = (op_kind == "R");
        pend_exp = op_val;
        next_op;
      end else if (op_valid && op_kind == "I" && (!busy_q || done_q)) begin
        op_n = op_n - 1;
        if (op_n == 0) next_op;
      end else if (op_valid && op_kind == "S") begin
        if (s_ph == 0 && (!busy_q || done_q)) begin
          ret_req = 1'b1; s_ph = 1;
        end else if (s_ph == 1 && ack_q) begin
          op_n = op_n - 1;
          if (op_n == 0) begin ret_req = 1'b0; s_ph = 2; end
        end else if (s_ph == 2 && !ack_q) begin
          n_ret = n_ret + 1;
          next_op;
        end
      end
      if (eof && !op_valid && !busy_q && !done_q && !fin && !(s_seen && inflight)) begin
        fin = 1'b1;
        if (n_ret == 0)
          $display("cavsel_host: program done at %0.3f ns: %0d accesses, %0d read errors", $realtime, n_acc, n_err);
        else
          $display("cavsel_host: program done at %0.3f ns: %0d accesses, %0d read errors, %0d retention%0s", $realtime, n_acc, n_err, n_ret, n_ret == 1 ? "" : "s");
      end
    end
  end

endmodule
