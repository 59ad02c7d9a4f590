CAVSEL leak_um: off current per um of width of nfet_01v8 and pfet_01v8

vdd vdd 0 {vdd}

* nfet: source, gate and body at 0, drain at vdd
vdn015 dn015 0 {vdd}
vdn025 dn025 0 {vdd}
vdn035 dn035 0 {vdd}
xn015 dn015 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn025 dn025 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn035 dn035 0 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pfet: source, gate and body at vdd, drain at 0
vdp015 dp015 0 0
vdp025 dp025 0 0
vdp035 dp035 0 0
xp015 dp015 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp025 dp025 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp035 dp035 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* How the figures are taken:
* One device of W = 1 um, nf = 1, for each length the design uses (0.15, 0.25, 0.35 um), with the
* junction areas and perimeters that the kit's xschem symbol gives it. Off state: Vgs = 0 (gate on the
* source), |Vds| = vdd, body on the source. Each drain has a source of its own, so each figure is one
* device's drain current: channel (subthreshold) leakage plus drain junction, gate-induced drain and
* gate-to-drain tunnelling currents, i.e. what an off device draws from a node held at the other rail.
* Taken from a transient as the mean over 0.5..1 us (the idle current of a circuit is never taken from
* .op). Figures: n015_pa_um .. p035_pa_um, in pA per um of width.
* {vdd} and the temperature come from the sign-off corner.
.control
* ngspice puts gmin (default 1e-12 S) across every junction: at 1.8 V that alone is 1.8 pA, the size of
* the whole cold nfet figure; a 1e-15 S floor keeps it below 0.002 pA
option gmin=1e-15
save i(vdn015) i(vdn025) i(vdn035) i(vdp015) i(vdp025) i(vdp035)
tran 5n 1u
meas tran in015 avg i(vdn015) from=0.5u to=1u
meas tran in025 avg i(vdn025) from=0.5u to=1u
meas tran in035 avg i(vdn035) from=0.5u to=1u
meas tran ip015 avg i(vdp015) from=0.5u to=1u
meas tran ip025 avg i(vdp025) from=0.5u to=1u
meas tran ip035 avg i(vdp035) from=0.5u to=1u
* W = 1 um: the current in pA is the figure in pA/um
let n015_pa_um = 1e12 * abs(in015)
let n025_pa_um = 1e12 * abs(in025)
let n035_pa_um = 1e12 * abs(in035)
let p015_pa_um = 1e12 * abs(ip015)
let p025_pa_um = 1e12 * abs(ip025)
let p035_pa_um = 1e12 * abs(ip035)
print n015_pa_um n025_pa_um n035_pa_um
print p015_pa_um p025_pa_um p035_pa_um
.endc
.end
