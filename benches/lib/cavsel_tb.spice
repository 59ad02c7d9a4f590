.subckt cavsel_tb CLKS CKEN RSTS VDD VPC VBUF VSS RD0 RD1 RD2 RD3 DONE BUSY FIN vdd=1.8
* Bench-side wrapper around the CAVSEL macro (not IP). The access controller runs in
* d_cosim (cavsel_host); its outputs reach the macro through kit standard-cell buffers on VBUF.
* The 40 MHz bench clock enters through 1 kOhm into a kit NAND2 whose second input (CKEN, also
* through 1 kOhm) stops the clock for the standby bench; reset enters through 1 kOhm.
* The macro's supplies VDD and VPC are ports of their own, so energy is counted on the macro alone.
* Each Q pin carries a kit standard-cell input load (the controller's flop) plus 20 fF of wire.
* Ports: CLKS (clock source, inverted by the NAND), CKEN, RSTS, VDD, VPC, VBUF, VSS, and the
* observation outputs RD[3:0] DONE BUSY FIN; vdd: the bench supply level.
rclk CLKS CLKI 1k
rcke CKEN CKEI 1k
xclk CLKI CKEI VSS VSS VBUF VBUF CLK sky130_fd_sc_hd__nand2_1
rrst RSTS RST_N 1k
crst RST_N VSS 10f
xhost CLK RST_N Q0 Q1 Q2 Q3 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET
+ RD0 RD1 RD2 RD3 DONE BUSY ACK READY FIN VBUF VSS cavsel_host vdd={vdd}
xdut VDD VPC VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3 cavsel_macro
* Q loads: a kit inverter input each (the size of a flop's D input) and 20 fF of wire
xlq0 Q0 VSS VSS VBUF VBUF NQ0 sky130_fd_sc_hd__inv_1
xlq1 Q1 VSS VSS VBUF VBUF NQ1 sky130_fd_sc_hd__inv_1
xlq2 Q2 VSS VSS VBUF VBUF NQ2 sky130_fd_sc_hd__inv_1
xlq3 Q3 VSS VSS VBUF VBUF NQ3 sky130_fd_sc_hd__inv_1
cq0 Q0 VSS 20f
cq1 Q1 VSS 20f
cq2 Q2 VSS 20f
cq3 Q3 VSS 20f
.ends cavsel_tb
