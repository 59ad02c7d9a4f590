// DR-2 (decode glitches): the routed controller, with the kit's cell and wire delays (SDF), drives
// the macro model; every pulse on every macro input is measured, and none may be shorter than half
// a cycle. The host makes random reads and writes with a fixed seed, mostly back to back, and checks
// each read against its own copy of the memory. Now and then it raises ret_req (held until it has
// seen ret_ack high at 1 to 4 edges): the access in flight and any back to back with it go first,
// RET rises at the next idle edge (where a req waiting too loses to it and waits through retention
// and the wake), so RET's pulses are measured too and the model checks that no access comes in
// retention or within 50 ns of RET's fall.
// Plusargs: +sdf=FILE (the routed design's SDF at one corner), +seed=N, +accesses=N.
// Prints lines "dr2 NAME = N" for flow/run.sh to read.
// Plusarg +retseed=N seeds the retention episodes apart from the accesses.
`timescale 1ns/1ps
module dr2_tb;
  localparam real T = 25.0;                // 40 MHz
  localparam real HALF = T / 2.0;          // shortest pulse allowed on a macro input

  logic clk = 1'b0, rst_n = 1'b0, req = 1'b0, wr = 1'b0, ret_req = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0;
  wire  [3:0] rdata, Q, D;
  wire  [5:0] A;
  wire        done, busy, ret_ack, ready, CE, PCH, WLE, SAE, WE, RET;
  supply1 VDD, VPC;
  supply0 VSS;

  cavsel_ctrl dut (.clk, .rst_n, .req, .wr, .addr, .wdata, .ret_req, .Q, .rdata, .done, .busy,
                   .ret_ack, .ready, .A, .D, .CE, .PCH, .WLE, .SAE, .WE, .RET);
  cavsel_model macro (.VDD, .VPC, .VSS, .A, .D, .CE, .PCH, .WLE, .SAE, .WE, .RET, .Q);

  string sdf;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "dr2 error: no +sdf=FILE");
    $sdf_annotate(sdf, dut);
  end

  always #(HALF) clk = ~clk;              // rising edges at 12.5 + 25 k ns

  // ---- pulse monitor on the 16 macro inputs ----------------------------------------------------------
  // A pulse is the time between two changes of one input; it starts at the input's first known level.
  localparam int NM = 16;
  wire [NM-1:0] mac = {A, D, CE, PCH, WLE, SAE, WE, RET};
  function automatic string name(input int k);
    case (k)
      0: return "RET";
      1: return "WE";
      2: return "SAE";
      3: return "WLE";
      4: return "PCH";
      5: return "CE";
      default: return (k <= 9) ? $sformatf("D[%0d]", k - 6) : $sformatf("A[%0d]", k - 10);
    endcase
  endfunction
  int pulses = 0, short_pulses = 0, unknown = 0;
  // clock edge to macro input: the least and the most seen, to show that the SDF's delays act
  realtime t_edge = 0.0, lag_min = 1.0e9, lag_max = 0.0;
  always @(clk) t_edge = $realtime;
  for (genvar g = 0; g < NM; g++) begin : mon
    realtime last = -1.0;                  // time of the last change; < 0 before the first known level
    logic    val;
    always @(mac[g]) begin
      if (rst_n === 1'b1 && t_edge > 0.0) begin
        if ($realtime - t_edge < lag_min) lag_min = $realtime - t_edge;
        if ($realtime - t_edge > lag_max) lag_max = $realtime - t_edge;
      end
      if (last >= 0.0) begin
        pulses++;
        if ($realtime - last < HALF) begin
          short_pulses++;
          $display("dr2 short pulse: %s = %b for %0.3f ns, ending at %0.3f ns", name(g), val,
                   $realtime - last, $realtime);
        end
        if (val !== 1'b0 && val !== 1'b1) begin
          unknown++;
          $display("dr2 unknown level: %s = %b for %0.3f ns, ending at %0.3f ns", name(g), val,
                   $realtime - last, $realtime);
        end
      end
      if (mac[g] === 1'b0 || mac[g] === 1'b1 || last >= 0.0) last = $realtime;
      val = mac[g];
    end
  end

  // ---- host: random accesses, back to back, checked against a copy of the memory -------------------
  int seed = 20261, n_acc = 200;
  logic [3:0] shadow [64];
  bit         known  [64];                  // word written at least once
  int started = 0, completed = 0, reads = 0, read_errors = 0;
  int seed_r = 26267, rets = 0, ret_st = 0, ret_n = 0;   // retention episodes (below)
  // the access in flight (C0..C3)
  bit         p_wr;
  logic [5:0] p_addr;
  logic [3:0] p_exp;
  bit         pending = 1'b0;

  task automatic next_request();
    int r;
    r = $random(seed);
    wr    = r[0];
    addr  = r[6:1];
    wdata = r[10:7];
    if (!wr && !known[addr]) wr = 1'b1;     // read only words already written
  endtask

  initial begin
    foreach (known[i]) known[i] = 1'b0;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("accesses=%d", n_acc));
    // reset, held for four rising edges, released after a falling edge
    #0.5 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #2 req = 1'b1; next_request();
    // each rising edge: the controller's outputs are still those before the edge (clock to Q > 0)
    forever begin
      @(posedge clk);
      if (pending && done === 1'b1) begin    // the edge that ends C3: rdata holds the read
        completed++;
        if (!p_wr) begin
          reads++;
          if (rdata !== p_exp) begin
            read_errors++;
            $display("dr2 read error at %0.3f ns: A=%0d rdata=%h expected %h", $realtime, p_addr, rdata, p_exp);
          end
        end
        pending = 1'b0;
      end
      // this edge is C0 of the request: ready, and busy 0 or done 1, but at an idle edge ret_req wins
      if (req && ready === 1'b1 && (busy === 1'b0 || done === 1'b1) && !(ret_req && busy === 1'b0)) begin
        if (pending) begin
          read_errors++;
          $display("dr2 error at %0.3f ns: an access started before the last one ended", $realtime);
        end
        p_wr = wr; p_addr = addr; p_exp = wr ? 4'hx : shadow[addr]; pending = 1'b1;
        if (wr) begin shadow[addr] = wdata; known[addr] = 1'b1; end
        started++;
        #2;                                  // the host's clock to Q
        if (started >= n_acc) req = 1'b0;
        else begin
          int r; r = $random(seed);
          req = (r[3:0] != 4'd0);            // one in sixteen leaves a gap of a cycle or more
          if (req) next_request();
        end
      end else if (!req && started < n_acc) begin
        int r; r = $random(seed);
        // while ret_req is up (or RET), a request only one time in eight: retention gets its idle edge
        #2 req = (r[1:0] != 2'd0) && ((ret_req === 1'b0 && ret_ack === 1'b0) || r[4:2] == 3'd0);
        if (req) next_request();
      end
      if (started >= n_acc && !pending) break;
    end
    repeat (4) @(posedge clk);
    if (completed != n_acc) begin
      read_errors++;
      $display("dr2 error: %0d accesses started, %0d completed", started, completed);
    end
    $display("dr2 accesses = %0d", completed);
    $display("dr2 retentions = %0d", rets);
    $display("dr2 reads = %0d", reads);
    $display("dr2 read_errors = %0d", read_errors);
    $display("dr2 pulses = %0d", pulses);
    $display("dr2 short_pulses = %0d", short_pulses);
    $display("dr2 unknown = %0d", unknown);
    $display("dr2 model_errors = %0d", macro.n_errors);
    $display("dr2 edge_to_input_min_ns = %0.4f", lag_min);
    $display("dr2 edge_to_input_max_ns = %0.4f", lag_max);
    $finish(0);
  end

  // ---- retention, ret_req changing 2 ns after the edge as the host's flops would ---------------------
  initial void'($value$plusargs("retseed=%d", seed_r));
  always @(posedge clk) if (rst_n === 1'b1) begin
    logic ack;
    int r;
    ack  = ret_ack;                         // before the edge, as the other outputs
    #2;
    r = $random(seed_r);
    case (ret_st)
      0: if (started > 0 && started < n_acc && r[4:0] == 5'd0) begin
           ret_req = 1'b1; ret_st = 1; ret_n = 1 + r[6:5];
         end
      1: if (ack === 1'b1) begin
           ret_n--;
           if (ret_n == 0) begin ret_req = 1'b0; ret_st = 2; end
         end
      default: if (ack === 1'b0) begin ret_st = 0; rets++; end
    endcase
  end

  initial begin #1.0e6; $fatal(1, "dr2 error: time-out"); end
endmodule
