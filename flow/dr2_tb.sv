// DR-2 (decode glitches): the routed controller, with the kit's cell and wire delays (SDF), drives
// the macro model; every pulse on every macro input is measured, and none may be shorter than half
// a cycle. The host makes random reads and writes with a fixed seed, mostly back to back, and checks
// each read against its own copy of the memory.
// Plusargs: +sdf=FILE (the routed design's SDF at one corner), +seed=N, +accesses=N.
// Prints lines "dr2 NAME = N" for flow/run.sh to read.
`timescale 1ns/1ps
module dr2_tb;
  localparam real T = 25.0;                // 40 MHz
  localparam real HALF = T / 2.0;          // shortest pulse allowed on a macro input

  logic clk = 1'b0, rst_n = 1'b0, req = 1'b0, wr = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0;
  wire  [3:0] rdata, Q, D;
  wire  [5:0] A;
  wire        done, busy, CE, PCH, WLE, SAE, WE;
  supply1 VDD, VPC;
  supply0 VSS;

  cavsel_ctrl dut (.clk, .rst_n, .req, .wr, .addr, .wdata, .Q, .rdata, .done, .busy,
                   .A, .D, .CE, .PCH, .WLE, .SAE, .WE);
  cavsel_model macro (.VDD, .VPC, .VSS, .A, .D, .CE, .PCH, .WLE, .SAE, .WE, .Q);

  string sdf;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "dr2 error: no +sdf=FILE");
    $sdf_annotate(sdf, dut);
  end

  always #(HALF) clk = ~clk;              // rising edges at 12.5 + 25 k ns

  // ---- pulse monitor on the 15 macro inputs ----------------------------------------------------------
  // A pulse is the time between two changes of one input; it starts at the input's first known level.
  localparam int NM = 15;
  wire [NM-1:0] mac = {A, D, CE, PCH, WLE, SAE, WE};
  function automatic string name(input int k);
    case (k)
      0: return "WE";
      1: return "SAE";
      2: return "WLE";
      3: return "PCH";
      4: return "CE";
      default: return (k <= 8) ? $sformatf("D[%0d]", k - 5) : $sformatf("A[%0d]", k - 9);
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
      if (req && (busy === 1'b0 || done === 1'b1)) begin   // this edge is C0 of the request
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
        #2 req = (r[1:0] != 2'd0);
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

  initial begin #1.0e6; $fatal(1, "dr2 error: time-out"); end
endmodule
