
.subckt cavsel_tb2 CLKS CKEN RSTS VDD VPC VBUF VSS RD0 RD1 RD2 RD3 DONE BUSY FIN
+ RA0 RA1 RA2 RA3 RA4 RA5 RDI0 RDI1 RDI2 RDI3 RCE RPCH RWLE RSAE RWE RRET vdd=1.8
* Bench-side wrapper of the segment-saving bench (not IP): one access controller drives two
* macros, the product and the reference of the segment-saving row, in one deck.
* The controller runs once, in d_cosim (cavsel_host, whose kit buffers give the macro-side signals);
* each of those signals then fans out through two more kit sky130_fd_sc_hd__buf_2 on VBUF, one to the
* product and one to the reference, so both macros see the same edge, the same source impedance and
* the same delay. The controller reads Q from the product; the reference's Q pins carry the same
* loads and are observed only.
* The 40 MHz clock and the reset enter as in cavsel_tb (1 kOhm into a kit NAND2, 1 kOhm and 10 fF).
*
* cavsel_tb2 holds the host and the product (instance xdut, so the project's cell start values, named
* xtb.xdut..., reach it when the deck calls this wrapper xtb). Its ports: CLKS CKEN RSTS, the product's
* supplies VDD VPC, VBUF, VSS, the controller's observation outputs RD[3:0] DONE BUSY FIN, and the
* reference's input pins RA[5:0] RDI[3:0] RCE RPCH RWLE RSAE RWE RRET, which it drives.
* cavsel_segref_tb holds the reference (instance xdut) and its Q loads; cavsel_segref_shell holds that
* as instance xtb and takes the same cell start values (the same file, so the names match): called
* xref in the deck, the reference's cells are xref.xtb.xdut... and start as the product's do.
* vdd: the bench supply level.
rclk CLKS CLKI 1k
rcke CKEN CKEI 1k
xclk CLKI CKEI VSS VSS VBUF VBUF CLK sky130_fd_sc_hd__nand2_1
rrst RSTS RST_N 1k
crst RST_N VSS 10f
xhost CLK RST_N Q0 Q1 Q2 Q3 HA0 HA1 HA2 HA3 HA4 HA5 HD0 HD1 HD2 HD3 HCE HPCH HWLE HSAE HWE HRET
+ RD0 RD1 RD2 RD3 DONE BUSY ACK READY FIN VBUF VSS cavsel_host vdd={vdd}
* fan-out to the product: A VGND VNB VPB VPWR X
xpa0 HA0 VSS VSS VBUF VBUF A0 sky130_fd_sc_hd__buf_2
xpa1 HA1 VSS VSS VBUF VBUF A1 sky130_fd_sc_hd__buf_2
xpa2 HA2 VSS VSS VBUF VBUF A2 sky130_fd_sc_hd__buf_2
xpa3 HA3 VSS VSS VBUF VBUF A3 sky130_fd_sc_hd__buf_2
xpa4 HA4 VSS VSS VBUF VBUF A4 sky130_fd_sc_hd__buf_2
xpa5 HA5 VSS VSS VBUF VBUF A5 sky130_fd_sc_hd__buf_2
xpd0 HD0 VSS VSS VBUF VBUF D0 sky130_fd_sc_hd__buf_2
xpd1 HD1 VSS VSS VBUF VBUF D1 sky130_fd_sc_hd__buf_2
xpd2 HD2 VSS VSS VBUF VBUF D2 sky130_fd_sc_hd__buf_2
xpd3 HD3 VSS VSS VBUF VBUF D3 sky130_fd_sc_hd__buf_2
xpce HCE VSS VSS VBUF VBUF CE sky130_fd_sc_hd__buf_2
xppch HPCH VSS VSS VBUF VBUF PCH sky130_fd_sc_hd__buf_2
xpwle HWLE VSS VSS VBUF VBUF WLE sky130_fd_sc_hd__buf_2
xpsae HSAE VSS VSS VBUF VBUF SAE sky130_fd_sc_hd__buf_2
xpwe HWE VSS VSS VBUF VBUF WE sky130_fd_sc_hd__buf_2
xpret HRET VSS VSS VBUF VBUF RET sky130_fd_sc_hd__buf_2
* fan-out to the reference, the same cells
xra0 HA0 VSS VSS VBUF VBUF RA0 sky130_fd_sc_hd__buf_2
xra1 HA1 VSS VSS VBUF VBUF RA1 sky130_fd_sc_hd__buf_2
xra2 HA2 VSS VSS VBUF VBUF RA2 sky130_fd_sc_hd__buf_2
xra3 HA3 VSS VSS VBUF VBUF RA3 sky130_fd_sc_hd__buf_2
xra4 HA4 VSS VSS VBUF VBUF RA4 sky130_fd_sc_hd__buf_2
xra5 HA5 VSS VSS VBUF VBUF RA5 sky130_fd_sc_hd__buf_2
xrd0 HD0 VSS VSS VBUF VBUF RDI0 sky130_fd_sc_hd__buf_2
xrd1 HD1 VSS VSS VBUF VBUF RDI1 sky130_fd_sc_hd__buf_2
xrd2 HD2 VSS VSS VBUF VBUF RDI2 sky130_fd_sc_hd__buf_2
xrd3 HD3 VSS VSS VBUF VBUF RDI3 sky130_fd_sc_hd__buf_2
xrce HCE VSS VSS VBUF VBUF RCE sky130_fd_sc_hd__buf_2
xrpch HPCH VSS VSS VBUF VBUF RPCH sky130_fd_sc_hd__buf_2
xrwle HWLE VSS VSS VBUF VBUF RWLE sky130_fd_sc_hd__buf_2
xrsae HSAE VSS VSS VBUF VBUF RSAE sky130_fd_sc_hd__buf_2
xrwe HWE VSS VSS VBUF VBUF RWE sky130_fd_sc_hd__buf_2
xrret HRET VSS VSS VBUF VBUF RRET sky130_fd_sc_hd__buf_2
* the product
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
.ends cavsel_tb2

* The reference and the same Q loads as the product's.
.subckt cavsel_segref_tb VDD VPC VBUF VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3
xdut VDD VPC VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3 cavsel_segref
xlq0 Q0 VSS VSS VBUF VBUF NQ0 sky130_fd_sc_hd__inv_1
xlq1 Q1 VSS VSS VBUF VBUF NQ1 sky130_fd_sc_hd__inv_1
xlq2 Q2 VSS VSS VBUF VBUF NQ2 sky130_fd_sc_hd__inv_1
xlq3 Q3 VSS VSS VBUF VBUF NQ3 sky130_fd_sc_hd__inv_1
cq0 Q0 VSS 20f
cq1 Q1 VSS 20f
cq2 Q2 VSS 20f
cq3 Q3 VSS 20f
.ends cavsel_segref_tb

* The reference under the path xtb.xdut, with the project's cell start values (ngspice prefixes the
* .ic names of a subcircuit with its instance name).
.subckt cavsel_segref_shell VDD VPC VBUF VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3
xtb VDD VPC VBUF VSS A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET Q0 Q1 Q2 Q3 cavsel_segref_tb
.include "../../tests/cases/cells_ic.spice"
.ends cavsel_segref_shell
