// The real-number model run by the access controller, as the transistor benches run the macro:
// the same host (cavsel_ctrl and its program sequencer), the same 40 MHz clock and reset timing.
`timescale 1ns/1ps
module tb_model;
  // Plusargs: +prog:FILE (the access program, as the transistor benches use it), +params=FILE
  // (the model's parameters, from the model bench's block runs), +mem=FILE (start words),
  // +tend=NS (optional end time). Prints one line per completed access, at the rising clock edge
  // after its PCH rise (where CE falls unless another access follows), 1 ns after it:
  //   "model access K read|write e_pj=X dyn_pj=Y e100_pj=Z"
  // e_pj from its C0 to CE's fall after it (the worst access's window), e100_pj without that fall
  // (C0 to C0 + 100 ns, the cheapest read's window)
  // and at each precharge release "model mark t_ns=T e_total_pj=E" (all energy since time 0)
  // then the model's figures at the end:
  //   "model t_dev_ns=X standby_na=Y errors=N accesses=N read_errors=N params=N retention_na=Z"
  // The clock rises at 12.5 + 25 k ns (the transistor bench's clock through its NAND), reset
  // is low until 50 ns. The model's RET pin is tied low (no retention in these programs); the
  // host's RET, ret_ack and ready are left open.
  logic clk = 1'b0, rst_n = 1'b0;
  wire  [5:0] A;
  wire  [3:0] D, Q, rdata;
  wire  CE, PCH, WLE, SAE, WE, RET, done, busy, ret_ack, ready, fin;
  wire  VDD = 1'b1, VPC = 1'b1, VSS = 1'b0;

  initial begin
    #12.5 clk = 1'b1;
    forever #12.5 clk = ~clk;
  end
  initial #50 rst_n = 1'b1;

  cavsel_host u_host (.clk(clk), .rst_n(rst_n), .Q(Q), .A(A), .D(D), .CE(CE), .PCH(PCH),
                      .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET), .rdata(rdata), .done(done),
                      .busy(busy), .ret_ack(ret_ack), .ready(ready), .fin(fin));
  cavsel_model u_mac (.VDD(VDD), .VPC(VPC), .VSS(VSS), .A(A), .D(D), .CE(CE), .PCH(PCH),
                      .WLE(WLE), .SAE(SAE), .WE(WE), .RET(1'b0), .Q(Q));

  // the model's energy account at each precharge release (C1 fall), for rates: 1 ps after it, once
  // the model has counted the pins that moved before it
  always @(negedge PCH) if (CE === 1'b1) begin
    realtime t_mark;
    t_mark = $realtime;
    #0.001;
    $display("model mark t_ns=%0.3f e_total_pj=%0.9f", t_mark, u_mac.e_total + u_mac.vdd
             * u_mac.i_leak_na(u_mac.temp) * 1e-9 * ($realtime - u_mac.t_last) * 1e-9 * 1e12);
  end

  int k = 0;
  always @(posedge PCH) if (u_mac.n_access > k) begin
    k = u_mac.n_access;
    @(posedge clk);
    #1;
    if (u_mac.last_write)
      $display("model access %0d write e_pj=%0.6f dyn_pj=%0.6f e100_pj=%0.6f", k, u_mac.e_last,
               u_mac.e_dyn, u_mac.e_c0);
    else
      $display("model access %0d read e_pj=%0.6f dyn_pj=%0.6f e100_pj=%0.6f", k, u_mac.e_last,
               u_mac.e_dyn, u_mac.e_c0);
  end

  real tend = 0;
  initial begin
    if (!$value$plusargs("tend=%f", tend)) tend = 0;
    if (tend > 0) #(tend) finish_run();
  end
  // the host may raise fin as its last access begins (after an idle gap): the run ends 30 ns after
  // busy falls, where CE falls after the last access
  always @(posedge fin) begin
    wait (busy === 1'b0);
    #30 finish_run();
  end

  task automatic finish_run();
    $display("model t_dev_ns=%0.6f standby_na=%0.6f errors=%0d accesses=%0d read_errors=%0d params=%0d retention_na=%0.6f",
             u_mac.t_dev_ns(), u_mac.standby_na(), u_mac.n_errors, u_mac.n_access, u_host.n_err,
             u_mac.n_params, u_mac.retention_na());
    $finish;
  endtask
endmodule
