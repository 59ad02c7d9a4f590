// The real-number model's retention on its own pins, with no controller: known answers for
// tests/test_model_rtl.py (the controller's handshake is the logic bench's, benches/rtl/tb_logic.sv).
`timescale 1ns/1ps
module tb_model_ret;
  // Plusargs: +params=FILE (the model's parameters), +temp=T. The pins rest from time 0; RET is high
  // from 100 ns to 10100 ns; CE pulses (20 ns, nothing else moving, so no access is counted) at
  // 5000 ns (in retention), at 10130 ns (30 ns after RET's fall, inside the 50 ns wake) and at
  // 10160 ns (60 ns after, outside it). At 20100 ns it prints
  //   "ret e_total_pj=X retention_na=Y standby_na=Z errors=N entries=N params=N"
  // where the first two CE pulses are the model's pin errors and the third is none.
  logic [5:0] A = 6'd0;
  logic [3:0] D = 4'd0;
  logic CE = 1'b0, PCH = 1'b1, WLE = 1'b0, SAE = 1'b0, WE = 1'b0, RET = 1'b0;
  wire  [3:0] Q;
  wire  VDD = 1'b1, VPC = 1'b1, VSS = 1'b0;

  cavsel_model u_mac (.VDD(VDD), .VPC(VPC), .VSS(VSS), .A(A), .D(D), .CE(CE), .PCH(PCH),
                      .WLE(WLE), .SAE(SAE), .WE(WE), .RET(RET), .Q(Q));

  task automatic ce_pulse(input realtime at);
    #(at - $realtime) CE = 1'b1;
    #20 CE = 1'b0;
  endtask

  initial begin
    #100 RET = 1'b1;
    ce_pulse(5000);
    #(10100 - $realtime) RET = 1'b0;
    ce_pulse(10130);
    ce_pulse(10160);
    #(20100 - $realtime);
    u_mac.leak_to_now();
    $display("ret e_total_pj=%0.9f retention_na=%0.6f standby_na=%0.6f errors=%0d entries=%0d params=%0d",
             u_mac.e_total, u_mac.retention_na(), u_mac.standby_na(), u_mac.n_errors, u_mac.n_ret,
             u_mac.n_params);
    $finish;
  end
endmodule
