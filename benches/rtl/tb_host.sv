// The bench host (benches/rtl/cavsel_host.sv) running an access program in Icarus against the
// real-number model, with RET connected and the clock stopped in retention, as a chip in sleep
// would: the host's program ops checked without ngspice (tests/test_ctrl_rtl.py).
`timescale 1ns/1ps
module tb_host;
  // Plusargs: +prog:FILE (the program), +stop=N (ns the clock stops for, held low, at the second
  // falling edge of each retention; 0: never). Prints, by rising-edge index k (the first rising
  // edge at 12.5 ns is 0):
  //   "host RET rise k", "host RET fall k", "host CE rise k", "host fin k"
  // and at the end "host model errors=N rets=N stops=N".
  // The clock and reset are the transistor benches': rising edges at 12.5 + 25 k ns while it runs,
  // rst_n low until 50 ns.
  logic clk = 1'b0, rst_n = 1'b0, run = 1'b1;
  wire  [5:0] A;
  wire  [3:0] D, Q, rdata;
  wire  CE, PCH, WLE, SAE, WE, RET, done, busy, ret_ack, ready, fin;
  wire  VDD = 1'b1, VPC = 1'b1, VSS = 1'b0;

  initial begin
    #12.5 clk = 1'b1;
    forever begin #12.5; if (run) clk = ~clk; end
  end
  initial #50 rst_n = 1'b1;

  cavsel_host u_host (.clk(clk), .rst_n(rst_n), .Q(Q), .A(A), .D(D), .CE(CE), .PCH(PCH),
                      .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET), .rdata(rdata), .done(done),
                      .busy(busy), .ret_ack(ret_ack), .ready(ready), .fin(fin));
  cavsel_model u_mac (.VDD(VDD), .VPC(VPC), .VSS(VSS), .A(A), .D(D), .CE(CE), .PCH(PCH),
                      .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET), .Q(Q));

  int k = -1, nstop = 0, n_fall_ret = 0;
  real stop_ns = 0;
  initial if (!$value$plusargs("stop=%f", stop_ns)) stop_ns = 0;
  always @(posedge clk) k++;
  logic ret_was = 1'b0;
  always @(RET) begin
    if (RET === 1'b1 && ret_was !== 1'b1) $display("host RET rise %0d", k);
    if (RET === 1'b0 && ret_was === 1'b1) $display("host RET fall %0d", k);
    ret_was = RET;
  end
  always @(posedge CE) $display("host CE rise %0d", k);
  always @(posedge RET) n_fall_ret = 0;
  always @(negedge clk) if (RET === 1'b1 && ++n_fall_ret == 2 && stop_ns > 0) begin
    if (busy !== 1'b0) $display("host ERROR: busy = 1 in retention");
    #2 run = 1'b0; nstop++;
    #(stop_ns) run = 1'b1;
  end
  always @(posedge fin) begin
    $display("host fin %0d", k);
    #100 $display("host model errors=%0d rets=%0d stops=%0d", u_mac.n_errors, u_mac.n_ret, nstop);
    $finish;
  end
  initial begin #1_000_000; $display("host ERROR: time-out"); $finish; end
endmodule
