CAVSEL model bench: the blocks at rest at three temperatures
.include $ROOT/spice/cavsel_rowdec.spice
.include $ROOT/benches/model/core.spice
.include $ROOT/tests/cases/model_ic.spice

.options klu

vddc VDDC 0 {vdd}
vddr VDDR 0 {vdd}
vdds VDDS 0 {vdd}
vpcs VPCS 0 {vdd}
vdda VDDA 0 {vdd}
vddx VDDX 0 {vdd}
vpcx VPCX 0 {vdd}
vbuf VBUF 0 {vdd}
vddd VDDD 0 {vdd}
vpcd VPCD 0 {vdd}
vddl VDDL 0 {vdd}
vlb1 VLB1 0 {vdd}
vlbb1 VLBB1 0 {vdd}
vlb2 VLB2 0 {vdd}
vwlh VWLH 0 {vdd/2}
vddl0 VDDL0 0 {vdd}
vlb0 VLB0 0 {vdd}
vlbb0 VLBB0 0 {vdd}

* the macro pins at rest (CE = 0, PCH = 1, WLE = SAE = WE = 0), address 21, D = 0
vpa0 P_A0 0 {vdd}
vpa1 P_A1 0 0
vpa2 P_A2 0 {vdd}
vpa3 P_A3 0 0
vpa4 P_A4 0 {vdd}
vpa5 P_A5 0 0
vpd P_D 0 0
vpce P_CE 0 0
vppc P_PCH 0 {vdd}
vpwl P_WLE 0 0
vpsa P_SAE 0 0
vpwe P_WE 0 0

* How the figures are taken (benches/model.py): at each of -40, 27 and 85 C, a 10 ns transient
* from the operating point (never .op alone), each block's mean supply current over 2..10 ns; the
* lone cell xlc0 (wordline low) gives one cell's whole leakage, its supply and both lines.
.control
save i(vddc) i(vddr) i(vdds) i(vpcs) i(vdda) i(vddl0) i(vlb0) i(vlbb0) v(WL5)
set wr_singlescale
set wr_vecnames
* a rest-current run: ngspice's default gmin puts 1e-12 S across every junction (about 2 pA each at
* 1.8 V, two thirds of the macro's standby at tt); 1e-15 S keeps that artefact under 0.1%
option gmin=1e-15
option temp=-40
tran 0.1n 10n 0 1n
wrdata rest_m40.dat all
option temp=27
tran 0.1n 10n 0 1n
wrdata rest_27.dat all
option temp=85
tran 0.1n 10n 0 1n
wrdata rest_85.dat all
.endc
.end
