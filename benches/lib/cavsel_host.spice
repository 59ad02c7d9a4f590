.subckt cavsel_host CLK RST_N Q0 Q1 Q2 Q3 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CE PCH WLE SAE WE RET
+ RD0 RD1 RD2 RD3 DONE BUSY ACK READY FIN VBUF VSS vdd=1.8
* Bench-side harness of the CAVSEL access controller (not IP).
* cavsel_ctrl and its program sequencer (benches/rtl/cavsel_host.sv) run in Icarus through
* ngspice's d_cosim; each macro-side output reaches its pin through a dac_bridge and a kit
* sky130_fd_sc_hd__buf_2 at transistor level on VBUF, so each macro input has a real edge and the
* source impedance of a standard cell. RD*, DONE, BUSY, ACK (ret_ack), READY and FIN are observation
* only (dac_bridge).
* The deck defines the d_cosim model cavsel_host_sim (it names the program), and includes the kit's
* sky130_fd_sc_hd SPICE and the device models; see the smoke bench for both.
* vdd: the VBUF level, for the bridge thresholds (0.3 and 0.7 vdd) and the dac_bridge high level.

* analog to digital; the host Verilog keeps the last known level while an input is between the
* thresholds; bridge delays set to 10 ps (the XSPICE default is 1 ns)
aadc [CLK RST_N Q3 Q2 Q1 Q0] [dclk drst dq3 dq2 dq1 dq0] hadc
.model hadc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)

* the controller and sequencer: ports in Verilog order, vectors most significant bit first
ahost [dclk drst dq3 dq2 dq1 dq0]
+ [da5 da4 da3 da2 da1 da0 dd3 dd2 dd1 dd0 dce dpch dwle dsae dwe dret drd3 drd2 drd1 drd0 ddone dbusy
+ dack drdy dfin]
+ cavsel_host_sim

* digital to analog: rail-to-rail steps with 100 ps edges (the XSPICE default is 1 ns). The macro-side
* outputs show an unknown value as their level at rest (PCH high, every other low): the operating
* point is taken before the controller has run, when every output is unknown, and at vdd/2 on
* every pin it put the whole macro half on and took gmin stepping (4.1 against 2.9 minutes for the
* segment bench's at tt); the controller's own reset test in Icarus fails on any unknown output
* (logic_reset). The observation outputs show an unknown value as vdd/2.
adac [da5 da4 da3 da2 da1 da0 dd3 dd2 dd1 dd0 dce dwle dsae dwe dret]
+ [ba5 ba4 ba3 ba2 ba1 ba0 bd3 bd2 bd1 bd0 bce bwle bsae bwe bret] hdac0
adacp [dpch] [bpch] hdac1
aobs [drd3 drd2 drd1 drd0 ddone dbusy dack drdy dfin] [RD3 RD2 RD1 RD0 DONE BUSY ACK READY FIN] hdac
.model hdac0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model hdac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
.model hdac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* kit buffers drive the macro inputs: A VGND VNB VPB VPWR X
xba0 ba0 VSS VSS VBUF VBUF A0 sky130_fd_sc_hd__buf_2
xba1 ba1 VSS VSS VBUF VBUF A1 sky130_fd_sc_hd__buf_2
xba2 ba2 VSS VSS VBUF VBUF A2 sky130_fd_sc_hd__buf_2
xba3 ba3 VSS VSS VBUF VBUF A3 sky130_fd_sc_hd__buf_2
xba4 ba4 VSS VSS VBUF VBUF A4 sky130_fd_sc_hd__buf_2
xba5 ba5 VSS VSS VBUF VBUF A5 sky130_fd_sc_hd__buf_2
xbd0 bd0 VSS VSS VBUF VBUF D0 sky130_fd_sc_hd__buf_2
xbd1 bd1 VSS VSS VBUF VBUF D1 sky130_fd_sc_hd__buf_2
xbd2 bd2 VSS VSS VBUF VBUF D2 sky130_fd_sc_hd__buf_2
xbd3 bd3 VSS VSS VBUF VBUF D3 sky130_fd_sc_hd__buf_2
xbce bce VSS VSS VBUF VBUF CE sky130_fd_sc_hd__buf_2
xbpch bpch VSS VSS VBUF VBUF PCH sky130_fd_sc_hd__buf_2
xbwle bwle VSS VSS VBUF VBUF WLE sky130_fd_sc_hd__buf_2
xbsae bsae VSS VSS VBUF VBUF SAE sky130_fd_sc_hd__buf_2
xbwe bwe VSS VSS VBUF VBUF WE sky130_fd_sc_hd__buf_2
xbret bret VSS VSS VBUF VBUF RET sky130_fd_sc_hd__buf_2
.ends cavsel_host
