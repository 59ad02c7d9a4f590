CAVSEL rowdec: row decoder states with every address, enable low and high
.include $ROOT/spice/cavsel_rowdec.spice
.include $ROOT/benches/lib/cavsel_wlrow.spice

.param T=8n
* hi: 0 for the run of slots 0..31 (enable low), 1 for the run of the enable-high slots
.param hi=0
vdd vdd 0 {vdd}
vbl vbl 0 {vdd}

* stimulus: 100 ps edges into the buffers
va2 a2m 0 pulse(0 {(1-hi)*vdd} {1*T} 100p 100p {1*T-100p} {2*T})
va3 a3m 0 pulse(0 {(1-hi)*vdd} {2*T} 100p 100p {2*T-100p} {4*T})
va4 a4m 0 pulse(0 {(1-hi)*vdd} {4*T} 100p 100p {4*T-100p} {8*T})
va5 a5m 0 pulse(0 {(1-hi)*vdd} {8*T} 100p 100p {8*T-100p} {16*T})
* the enable-high run counts one slot behind, from address 15 (its slot 0 is slot 31 of the sequence,
* so the decoder comes to the first enabled slot from the same state); in series with the above
va2h a2s a2m pulse({hi*vdd} 0 {1*T} 100p 100p {1*T-100p} {2*T})
va3h a3s a3m pulse({hi*vdd} 0 {1*T} 100p 100p {2*T-100p} {4*T})
va4h a4s a4m pulse({hi*vdd} 0 {1*T} 100p 100p {4*T-100p} {8*T})
va5h a5s a5m pulse({hi*vdd} 0 {1*T} 100p 100p {8*T-100p} {16*T})
vce ces 0 pwl(0 {hi*vdd} {16*T} {hi*vdd} {16*T+100p} {vdd})
* WLE rises 1.5 ns into each slot from slot 32 on and falls 4 ns later, 2.5 ns before the address
* moves (in the product 75 ns pass from WLE's fall to the next address; 1.5 ns here left the last
* wordline still above half supply as the address moved at ss); PCH (1 = precharge on) falls on the
* same edge as WLE rises, as the controller drives them, and rises 0.5 ns after WLE falls; WE stays
* low (reads)
vwle wles 0 pulse(0 {hi*vdd} {T + 1.5n} 100p 100p 3.9n {T})
vpch pchs 0 pulse({vdd} {(1-hi)*vdd} {T + 1.5n} 100p 100p 4.4n {T})
* kit buffers drive the macro pins, as the controller's harness does: A VGND VNB VPB VPWR X
xba2 a2s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xba4 a4s 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
xba5 a5s 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
xbce ces 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwl wles 0 0 vdd vdd wle sky130_fd_sc_hd__buf_2
xbpc pchs 0 0 vdd vdd pch sky130_fd_sc_hd__buf_2

* --- behind the pins, the macro's own path (spice/cavsel_macro.spice): input buffers; the segment
* enables SEG_s = CE and (A5 = s); the precharge control of each segment, whose line PCB_s (high =
* precharge off) carries its real load; the interlock, whose WLEN = WLE and (PCB0 or PCB1) is the
* decoder's enable. The column selects and segment-switch drivers that CET and SEG also drive in the
* macro are left out: those nets settle 2 ns before the enable, whose edge the bench times.
xia2 a2 a2t a2c vdd 0 cavsel_inbuf
xia3 a3 a3t a3c vdd 0 cavsel_inbuf
xia4 a4 a4t a4c vdd 0 cavsel_inbuf
xia5 a5 a5t a5c vdd 0 cavsel_inbuf
xice ce cet cec vdd 0 cavsel_inbuf
xipc pch pcht pchb vdd 0 cavsel_inbuf
xiwl wle wlet wleb vdd 0 cavsel_inbuf
xiwe 0 wet web vdd 0 cavsel_inbuf
xse0 cet a5c seg0 segb0 vdd 0 cavsel_and2drv
xse1 cet a5t seg1 segb1 vdd 0 cavsel_and2drv
xpc0 seg0 pchb wen pcb0 vdd 0 cavsel_pcctl
xpc1 seg1 pchb wen pcb1 vdd 0 cavsel_pcctl
xil wleb web pcb0 pcb1 wlen wen vdd 0 cavsel_ilock
* each precharge line: the 16 precharge and equalise leaves of its segment (4 slices x 4 columns),
* their lines at the precharged level; its wire, the macro's 8.7 fF across the four slices plus the
* drawn slice's own PCB wiring, 3.70 fF a slice (`signoff extract signoff/cavsel_colslice.toml
* cavsel_colslice` on 934e8f6, build/extracted/cavsel_colslice.spice, all of it taken to ground)
.subckt pcload PCB VPC
x0 VPC VPC PCB VPC cavsel_precharge
x1 VPC VPC PCB VPC cavsel_precharge
x2 VPC VPC PCB VPC cavsel_precharge
x3 VPC VPC PCB VPC cavsel_precharge
x4 VPC VPC PCB VPC cavsel_precharge
x5 VPC VPC PCB VPC cavsel_precharge
x6 VPC VPC PCB VPC cavsel_precharge
x7 VPC VPC PCB VPC cavsel_precharge
x8 VPC VPC PCB VPC cavsel_precharge
x9 VPC VPC PCB VPC cavsel_precharge
x10 VPC VPC PCB VPC cavsel_precharge
x11 VPC VPC PCB VPC cavsel_precharge
x12 VPC VPC PCB VPC cavsel_precharge
x13 VPC VPC PCB VPC cavsel_precharge
x14 VPC VPC PCB VPC cavsel_precharge
x15 VPC VPC PCB VPC cavsel_precharge
cw PCB 0 23.5f
.ends pcload
xpl0 pcb0 vbl pcload
xpl1 pcb1 vbl pcload
* the macro's short control nets, about 20 um (3 fF)
cwa4 a4t 0 3f
cwa5 a5t 0 3f
cwce cet 0 3f
cwwl wlen 0 3f
cwg0 seg0 0 3f
cwg1 seg1 0 3f

xrd a2t a3t a4t a5t wlen cet wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 cavsel_rowdec

* each wordline drives one row of 16 cells; BL and BLB of every cell on vbl
xr0 wl0 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr1 wl1 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr2 wl2 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr3 wl3 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr4 wl4 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr5 wl5 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr6 wl6 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr7 wl7 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr8 wl8 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr9 wl9 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr10 wl10 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr11 wl11 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr12 wl12 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr13 wl13 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr14 wl14 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow
xr15 wl15 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl
+ vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vdd 0 0 cavsel_wlrow

* start values: a checkerboard
.ic v(xr0.xc0.q)=0 v(xr0.xc1.q)={vdd} v(xr0.xc2.q)=0 v(xr0.xc3.q)={vdd}
+ v(xr0.xc4.q)=0 v(xr0.xc5.q)={vdd} v(xr0.xc6.q)=0 v(xr0.xc7.q)={vdd}
+ v(xr0.xc8.q)=0 v(xr0.xc9.q)={vdd} v(xr0.xc10.q)=0 v(xr0.xc11.q)={vdd}
+ v(xr0.xc12.q)=0 v(xr0.xc13.q)={vdd} v(xr0.xc14.q)=0 v(xr0.xc15.q)={vdd}
.ic v(xr1.xc0.q)={vdd} v(xr1.xc1.q)=0 v(xr1.xc2.q)={vdd} v(xr1.xc3.q)=0
+ v(xr1.xc4.q)={vdd} v(xr1.xc5.q)=0 v(xr1.xc6.q)={vdd} v(xr1.xc7.q)=0
+ v(xr1.xc8.q)={vdd} v(xr1.xc9.q)=0 v(xr1.xc10.q)={vdd} v(xr1.xc11.q)=0
+ v(xr1.xc12.q)={vdd} v(xr1.xc13.q)=0 v(xr1.xc14.q)={vdd} v(xr1.xc15.q)=0
.ic v(xr2.xc0.q)=0 v(xr2.xc1.q)={vdd} v(xr2.xc2.q)=0 v(xr2.xc3.q)={vdd}
+ v(xr2.xc4.q)=0 v(xr2.xc5.q)={vdd} v(xr2.xc6.q)=0 v(xr2.xc7.q)={vdd}
+ v(xr2.xc8.q)=0 v(xr2.xc9.q)={vdd} v(xr2.xc10.q)=0 v(xr2.xc11.q)={vdd}
+ v(xr2.xc12.q)=0 v(xr2.xc13.q)={vdd} v(xr2.xc14.q)=0 v(xr2.xc15.q)={vdd}
.ic v(xr3.xc0.q)={vdd} v(xr3.xc1.q)=0 v(xr3.xc2.q)={vdd} v(xr3.xc3.q)=0
+ v(xr3.xc4.q)={vdd} v(xr3.xc5.q)=0 v(xr3.xc6.q)={vdd} v(xr3.xc7.q)=0
+ v(xr3.xc8.q)={vdd} v(xr3.xc9.q)=0 v(xr3.xc10.q)={vdd} v(xr3.xc11.q)=0
+ v(xr3.xc12.q)={vdd} v(xr3.xc13.q)=0 v(xr3.xc14.q)={vdd} v(xr3.xc15.q)=0
.ic v(xr4.xc0.q)=0 v(xr4.xc1.q)={vdd} v(xr4.xc2.q)=0 v(xr4.xc3.q)={vdd}
+ v(xr4.xc4.q)=0 v(xr4.xc5.q)={vdd} v(xr4.xc6.q)=0 v(xr4.xc7.q)={vdd}
+ v(xr4.xc8.q)=0 v(xr4.xc9.q)={vdd} v(xr4.xc10.q)=0 v(xr4.xc11.q)={vdd}
+ v(xr4.xc12.q)=0 v(xr4.xc13.q)={vdd} v(xr4.xc14.q)=0 v(xr4.xc15.q)={vdd}
.ic v(xr5.xc0.q)={vdd} v(xr5.xc1.q)=0 v(xr5.xc2.q)={vdd} v(xr5.xc3.q)=0
+ v(xr5.xc4.q)={vdd} v(xr5.xc5.q)=0 v(xr5.xc6.q)={vdd} v(xr5.xc7.q)=0
+ v(xr5.xc8.q)={vdd} v(xr5.xc9.q)=0 v(xr5.xc10.q)={vdd} v(xr5.xc11.q)=0
+ v(xr5.xc12.q)={vdd} v(xr5.xc13.q)=0 v(xr5.xc14.q)={vdd} v(xr5.xc15.q)=0
.ic v(xr6.xc0.q)=0 v(xr6.xc1.q)={vdd} v(xr6.xc2.q)=0 v(xr6.xc3.q)={vdd}
+ v(xr6.xc4.q)=0 v(xr6.xc5.q)={vdd} v(xr6.xc6.q)=0 v(xr6.xc7.q)={vdd}
+ v(xr6.xc8.q)=0 v(xr6.xc9.q)={vdd} v(xr6.xc10.q)=0 v(xr6.xc11.q)={vdd}
+ v(xr6.xc12.q)=0 v(xr6.xc13.q)={vdd} v(xr6.xc14.q)=0 v(xr6.xc15.q)={vdd}
.ic v(xr7.xc0.q)={vdd} v(xr7.xc1.q)=0 v(xr7.xc2.q)={vdd} v(xr7.xc3.q)=0
+ v(xr7.xc4.q)={vdd} v(xr7.xc5.q)=0 v(xr7.xc6.q)={vdd} v(xr7.xc7.q)=0
+ v(xr7.xc8.q)={vdd} v(xr7.xc9.q)=0 v(xr7.xc10.q)={vdd} v(xr7.xc11.q)=0
+ v(xr7.xc12.q)={vdd} v(xr7.xc13.q)=0 v(xr7.xc14.q)={vdd} v(xr7.xc15.q)=0
.ic v(xr8.xc0.q)=0 v(xr8.xc1.q)={vdd} v(xr8.xc2.q)=0 v(xr8.xc3.q)={vdd}
+ v(xr8.xc4.q)=0 v(xr8.xc5.q)={vdd} v(xr8.xc6.q)=0 v(xr8.xc7.q)={vdd}
+ v(xr8.xc8.q)=0 v(xr8.xc9.q)={vdd} v(xr8.xc10.q)=0 v(xr8.xc11.q)={vdd}
+ v(xr8.xc12.q)=0 v(xr8.xc13.q)={vdd} v(xr8.xc14.q)=0 v(xr8.xc15.q)={vdd}
.ic v(xr9.xc0.q)={vdd} v(xr9.xc1.q)=0 v(xr9.xc2.q)={vdd} v(xr9.xc3.q)=0
+ v(xr9.xc4.q)={vdd} v(xr9.xc5.q)=0 v(xr9.xc6.q)={vdd} v(xr9.xc7.q)=0
+ v(xr9.xc8.q)={vdd} v(xr9.xc9.q)=0 v(xr9.xc10.q)={vdd} v(xr9.xc11.q)=0
+ v(xr9.xc12.q)={vdd} v(xr9.xc13.q)=0 v(xr9.xc14.q)={vdd} v(xr9.xc15.q)=0
.ic v(xr10.xc0.q)=0 v(xr10.xc1.q)={vdd} v(xr10.xc2.q)=0 v(xr10.xc3.q)={vdd}
+ v(xr10.xc4.q)=0 v(xr10.xc5.q)={vdd} v(xr10.xc6.q)=0 v(xr10.xc7.q)={vdd}
+ v(xr10.xc8.q)=0 v(xr10.xc9.q)={vdd} v(xr10.xc10.q)=0 v(xr10.xc11.q)={vdd}
+ v(xr10.xc12.q)=0 v(xr10.xc13.q)={vdd} v(xr10.xc14.q)=0 v(xr10.xc15.q)={vdd}
.ic v(xr11.xc0.q)={vdd} v(xr11.xc1.q)=0 v(xr11.xc2.q)={vdd} v(xr11.xc3.q)=0
+ v(xr11.xc4.q)={vdd} v(xr11.xc5.q)=0 v(xr11.xc6.q)={vdd} v(xr11.xc7.q)=0
+ v(xr11.xc8.q)={vdd} v(xr11.xc9.q)=0 v(xr11.xc10.q)={vdd} v(xr11.xc11.q)=0
+ v(xr11.xc12.q)={vdd} v(xr11.xc13.q)=0 v(xr11.xc14.q)={vdd} v(xr11.xc15.q)=0
.ic v(xr12.xc0.q)=0 v(xr12.xc1.q)={vdd} v(xr12.xc2.q)=0 v(xr12.xc3.q)={vdd}
+ v(xr12.xc4.q)=0 v(xr12.xc5.q)={vdd} v(xr12.xc6.q)=0 v(xr12.xc7.q)={vdd}
+ v(xr12.xc8.q)=0 v(xr12.xc9.q)={vdd} v(xr12.xc10.q)=0 v(xr12.xc11.q)={vdd}
+ v(xr12.xc12.q)=0 v(xr12.xc13.q)={vdd} v(xr12.xc14.q)=0 v(xr12.xc15.q)={vdd}
.ic v(xr13.xc0.q)={vdd} v(xr13.xc1.q)=0 v(xr13.xc2.q)={vdd} v(xr13.xc3.q)=0
+ v(xr13.xc4.q)={vdd} v(xr13.xc5.q)=0 v(xr13.xc6.q)={vdd} v(xr13.xc7.q)=0
+ v(xr13.xc8.q)={vdd} v(xr13.xc9.q)=0 v(xr13.xc10.q)={vdd} v(xr13.xc11.q)=0
+ v(xr13.xc12.q)={vdd} v(xr13.xc13.q)=0 v(xr13.xc14.q)={vdd} v(xr13.xc15.q)=0
.ic v(xr14.xc0.q)=0 v(xr14.xc1.q)={vdd} v(xr14.xc2.q)=0 v(xr14.xc3.q)={vdd}
+ v(xr14.xc4.q)=0 v(xr14.xc5.q)={vdd} v(xr14.xc6.q)=0 v(xr14.xc7.q)={vdd}
+ v(xr14.xc8.q)=0 v(xr14.xc9.q)={vdd} v(xr14.xc10.q)=0 v(xr14.xc11.q)={vdd}
+ v(xr14.xc12.q)=0 v(xr14.xc13.q)={vdd} v(xr14.xc14.q)=0 v(xr14.xc15.q)={vdd}
.ic v(xr15.xc0.q)={vdd} v(xr15.xc1.q)=0 v(xr15.xc2.q)={vdd} v(xr15.xc3.q)=0
+ v(xr15.xc4.q)={vdd} v(xr15.xc5.q)=0 v(xr15.xc6.q)={vdd} v(xr15.xc7.q)=0
+ v(xr15.xc8.q)={vdd} v(xr15.xc9.q)=0 v(xr15.xc10.q)={vdd} v(xr15.xc11.q)=0
+ v(xr15.xc12.q)={vdd} v(xr15.xc13.q)=0 v(xr15.xc14.q)={vdd} v(xr15.xc15.q)=0

* How the figures are taken:
* The row decoder composition (cavsel_rowdec: two cavsel_predec and 16 cavsel_wldrv with the
* predecode wire loads), each wordline loaded by a real row of the array (cavsel_wlrow, the array's row: 16 cells'
* access gates and the 48 um wordline wire). The cells' bitlines are tied to a supply node vbl at
* vdd, the precharged level that every wordline rises onto. A supply rather than precharge devices:
* the bench judges the decoder, and on shared precharged lines a wrongly open row would fight the
* addressed one and might flip cells, turning a decoder fault into a data fault; on a held line each
* cell loads its wordline as in a read. Every cell starts from a checkerboard (.ic below, on q alone:
* the cell sets qb, and each .ic node costs operating-point time).
* Pins A2..A5, CE, WLE and PCH: ideal pulse sources through kit sky130_fd_sc_hd__buf_2 on the bench
* supply (real edges and source impedance, as the controller's harness drives the macro); behind
* them the macro's input buffers, and the decoder's enable WLEN from the interlock, which lets WLE
* through only once the selected segment's precharge line reads off (DR-22): the enable's edge is
* the product's, set by the precharge control driving its loaded line and by the interlock's series
* PMOS pair, not by a kit buffer. The 20 um control-net wires of the macro (3 fF).
* Slots of T = 8 ns; the address counts 0..15 once per 16 slots (A2 the least significant bit), so
* every phase sees all 16 addresses:
*   slots  0..15  CE low,  WLE low, PCH high   (at rest)
*   slots 16..31  CE high, WLE low, PCH high   (an access before the wordline enable: C0 to C1 fall)
*   slots 32..47  CE high, WLE pulsed 4.5 ns in each slot with PCH low on the same edge (C1 fall),
*                 the address steady around it
* Slots 0..31 and slots 31..47 are two runs of the deck (hi = 0, then 1), so that only the second,
* which times the wordline rise, takes the 0.1 ns step cap; the second starts at slot 31's address
* and state. Against one 0.1 ns run of all 48 slots, with the kit-buffer enable this bench had
* before: the same counts, wl_rise_ns 0.90977 against 0.91139 ns at ss (0.2%).
* Figures:
*   en_low_high    over slots 0..31, the count of (slot, wordline) pairs whose wordline rises above
*                  half supply anywhere in the slot: must be 0
*   en_high_errors over slots 32..47, wordlines other than the addressed one that rise above half
*                  supply anywhere in the slot, plus addressed wordlines below half supply 5 ns
*                  into the slot (3.5 ns after WLE rose): must be 0
*   addresses      the addresses checked with enable high (16)
*   wl_rise_ns     the slowest over the 16 addresses of WLEN at half supply (at the decoder's pin,
*                  the interlock's output) to the addressed wordline at half supply
*   wle_wl_ns      the same from the WLE pin (for the timing budget; no row)
* The run fails with no wl_rise_ns when an addressed wordline never crosses half supply.
.control
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wlen) v(wle) v(vdd)
* the enable-low phase alone first, whose figure is a count of wordlines above half supply: a 2 ns
* step cap (the same counts as with 0.5 ns at ss); then the enable-high phase, whose rise time
* needs 0.1 ns, as a run of its own: at ss on the interlock's enable, wl_rise_ns 1.0826 against
* 1.0669 ns with 0.05 ns (1.5%); 0.2 ns gave 1.0984 and counted 15 addressed wordlines low that
* the finer caps did not
tran 10p 256n 0 2n
* a uniform 10 ps grid, so that slots are index ranges
linearize v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wlen) v(wle) v(vdd)
let vh = 0.5 * v(vdd)[0]
let dt = time[1] - time[0]
let nslot = 8n / dt
* enable low: slots 0..31. A wordline that stays below half supply over the whole phase counts no
* slot; only one that crosses is counted slot by slot.
let nlow = 0
foreach w wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  if vecmax(v($w)[0,32*nslot-1]) > vh
    let s = 0
    while s < 32
      if vecmax(v($w)[s*nslot,(s+1)*nslot-1]) > vh
        let nlow = nlow + 1
      end
      let s = s + 1
    end
  end
end
set nlow_s = $&nlow
alterparam hi = 1
reset
tran 10p 136n 0 100p
linearize v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wlen) v(wle) v(vdd)
let vh = 0.5 * v(vdd)[0]
let dt = time[1] - time[0]
let nslot = 8n / dt
let nlow = $nlow_s
* enable high: the second run's slots 1..16 stand for slots 32..47 of the sequence; address k,
* wordline k addressed in slot k + 1
let nerr = 0
let nmiss = 0
let naddr = 0
let rise_max = 0
let pin_max = 0
let k = 0
foreach w wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let i1 = (k + 1) * nslot
  let i2 = i1 + nslot - 1
  * unaddressed: the slots before and after its own
  if k > 0
    if vecmax(v($w)[nslot,i1-1]) > vh
      let s = 1
      while s < k + 1
        if vecmax(v($w)[s*nslot,(s+1)*nslot-1]) > vh
          let nerr = nerr + 1
        end
        let s = s + 1
      end
    end
  end
  if k < 15
    if vecmax(v($w)[i2+1,17*nslot-1]) > vh
      let s = 2 + k
      while s < 17
        if vecmax(v($w)[s*nslot,(s+1)*nslot-1]) > vh
          let nerr = nerr + 1
        end
        let s = s + 1
      end
    end
  end
  * addressed: high 5 ns into the slot (WLE rises 1.5 ns into the slot, WLEN a little later)
  let isamp = i1 + 5n / dt
  if v($w)[isamp] < vh
    let nerr = nerr + 1
  end
  * WLE, WLEN and the wordline each rise once in 1.0..5.4 ns of the slot: the first point above half
  * supply places each crossing, interpolated from the point before it
  let j1 = i1 + 1.0n / dt
  let j2 = i1 + 5.4n / dt
  let ae = j1
  while ae <= j2
    if v(wlen)[ae] > vh
      break
    end
    let ae = ae + 1
  end
  let ap = j1
  while ap <= j2
    if v(wle)[ap] > vh
      break
    end
    let ap = ap + 1
  end
  let aw = j1
  while aw <= j2
    if v($w)[aw] > vh
      break
    end
    let aw = aw + 1
  end
  if ae > j1 & ae <= j2 & aw > j1 & aw <= j2 & ap > j1 & ap <= j2
    let te = time[ae-1] + dt * (vh - v(wlen)[ae-1]) / (v(wlen)[ae] - v(wlen)[ae-1])
    let tp = time[ap-1] + dt * (vh - v(wle)[ap-1]) / (v(wle)[ap] - v(wle)[ap-1])
    let tw = time[aw-1] + dt * (vh - v($w)[aw-1]) / (v($w)[aw] - v($w)[aw-1])
    let rise = tw - te
    if rise > rise_max
      let rise_max = rise
    end
    if tw - tp > pin_max
      let pin_max = tw - tp
    end
  else
    let nmiss = nmiss + 1
  end
  let naddr = naddr + 1
  let k = k + 1
end
let en_low_high = nlow
let en_high_errors = nerr
let addresses = naddr
print en_low_high
print en_high_errors
print addresses
if nmiss > 0
  echo "rowdec: $&nmiss addressed wordline(s) never crossed half supply after WLEN: no wl_rise_ns"
  quit 1
end
let wl_rise_ns = 1e9 * rise_max
let wle_wl_ns = 1e9 * pin_max
print wl_rise_ns
print wle_wl_ns
.endc
.end
