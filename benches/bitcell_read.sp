CAVSEL bitcell_read: read current of one drawn cell into its local bitline at the precharge level

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* wordline: 100 ps edge into a kit buffer (A VGND VNB VPB VPWR X); the other 15 cells of the row
* load it as their gates and their share of the drawn wordline
vwl wls 0 pwl(0 0 1n 0 1.1n {vdd})
xbwl wls 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
* (their bitlines, of other columns, are held at vdd by one pair of sources)
vrbl rbl 0 {vdd}
vrblb rblb 0 {vdd}
xr1 rbl rblb wl vdd 0 0 cavsel_bitcell
xr2 rbl rblb wl vdd 0 0 cavsel_bitcell
xr3 rbl rblb wl vdd 0 0 cavsel_bitcell
xr4 rbl rblb wl vdd 0 0 cavsel_bitcell
xr5 rbl rblb wl vdd 0 0 cavsel_bitcell
xr6 rbl rblb wl vdd 0 0 cavsel_bitcell
xr7 rbl rblb wl vdd 0 0 cavsel_bitcell
xr8 rbl rblb wl vdd 0 0 cavsel_bitcell
xr9 rbl rblb wl vdd 0 0 cavsel_bitcell
xr10 rbl rblb wl vdd 0 0 cavsel_bitcell
xr11 rbl rblb wl vdd 0 0 cavsel_bitcell
xr12 rbl rblb wl vdd 0 0 cavsel_bitcell
xr13 rbl rblb wl vdd 0 0 cavsel_bitcell
xr14 rbl rblb wl vdd 0 0 cavsel_bitcell
xr15 rbl rblb wl vdd 0 0 cavsel_bitcell

xc bl blb wl vdd 0 0 cavsel_bitcell
xo1 bl blb 0 vdd 0 0 cavsel_bitcell
xo2 bl blb 0 vdd 0 0 cavsel_bitcell
xo3 bl blb 0 vdd 0 0 cavsel_bitcell
xo4 bl blb 0 vdd 0 0 cavsel_bitcell
xo5 bl blb 0 vdd 0 0 cavsel_bitcell
xo6 bl blb 0 vdd 0 0 cavsel_bitcell
xo7 bl blb 0 vdd 0 0 cavsel_bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}
.ic v(xo1.q)={vdd} v(xo1.qb)=0 v(xo2.q)={vdd} v(xo2.qb)=0 v(xo3.q)={vdd} v(xo3.qb)=0
.ic v(xo4.q)={vdd} v(xo4.qb)=0 v(xo5.q)={vdd} v(xo5.qb)=0 v(xo6.q)={vdd} v(xo6.qb)=0
.ic v(xo7.q)={vdd} v(xo7.qb)=0
.ic v(xr1.q)=0 v(xr1.qb)={vdd} v(xr2.q)=0 v(xr2.qb)={vdd} v(xr3.q)=0 v(xr3.qb)={vdd} v(xr4.q)=0 v(xr4.qb)={vdd} v(xr5.q)=0 v(xr5.qb)={vdd}
.ic v(xr6.q)=0 v(xr6.qb)={vdd} v(xr7.q)=0 v(xr7.qb)={vdd} v(xr8.q)=0 v(xr8.qb)={vdd} v(xr9.q)=0 v(xr9.qb)={vdd} v(xr10.q)=0 v(xr10.qb)={vdd}
.ic v(xr11.q)=0 v(xr11.qb)={vdd} v(xr12.q)=0 v(xr12.qb)={vdd} v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)=0 v(xr14.qb)={vdd} v(xr15.q)=0 v(xr15.qb)={vdd}

* How the figure is taken:
* One cell xc stores 0 on its BL side (Q = 0, QB = vdd). The seven other cells of its 8-row segment
* sit on the same BL/BLB pair with their wordlines low and the opposite data (Q = vdd), as the line's
* load and leakage. BL and BLB are held at vdd by ideal sources, the precharged level of the local
* lines; the wordline rises at 1 ns through a kit buffer. The read current is the current the cell
* sinks from BL, averaged over 4..5 ns, once the wordline has settled.
* Figure:
*   read_ua  read current into the cell at the precharge level (the timing budget: >= 20 uA
*            into about 50 fF of bitline)
* The run fails (no figure) if the read cell flips: Q must stay below QB.
* {vdd} and the temperature come from the sign-off corner.
.control
tran 5p 5n
* vbl's current is negative when it delivers current into the line
meas tran ibl avg i(vbl) from=4n to=5n
meas tran qmax max v(xc.q) from=1n to=5n
meas tran qbmin min v(xc.qb) from=1n to=5n
let read_ua = -1e6 * ibl
if qmax < qbmin
  print read_ua
else
  echo "bitcell_read: the read cell flipped (Q reached QB): no read_ua"
  quit 1
end
.endc
.end
