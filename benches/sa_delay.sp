CAVSEL sa_delay: sense enable to output, SAE at half supply to Q at half supply, +-120 mV input

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/cavsel_sa.spice
.include build/xschem/cavsel_dout.spice
.param dv=0.12

VDD vdd 0 {vdd}

* data lines: about 2 kOhm of mux and switch resistance and 27 fF each side
* INP falls in reads 1 and 3, INN in read 2
VP sp 0 PWL(0 {vdd} 2n {vdd} 2.5n {vdd-dv} 8n {vdd-dv} 8.5n {vdd} 22n {vdd} 22.5n {vdd-dv} 28n {vdd-dv} 28.5n {vdd})
RP sp inp 2k
CP inp 0 27f
VN sn 0 PWL(0 {vdd} 12n {vdd} 12.5n {vdd-dv} 18n {vdd-dv} 18.5n {vdd})
RN sn inn 2k
CN inn 0 27f

* SAE: a 150 ps edge through an inverter of the kit's inv_1 widths (0.65 and 1.0 um); high 4..7 ns in each read
VSB saeb 0 PULSE({vdd} 0 4n 150p 150p 3n 10n)
XIP sae saeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XIN sae saeb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

XSA inp inn sae outp outn vdd 0 cavsel_sa
XDO outp outn q vdd 0 cavsel_dout
* Q load: a kit standard-cell input and 20 fF of wire
CQ q 0 22f

.save v(sae) v(q) v(vdd)
* How the figures are taken:
* One cavsel_sa loaded by its cavsel_dout and Q by a kit cell input plus 20 fF of wire; inputs through
* data-line stand-ins, SAE through an inverter. Three reads 10 ns apart: -120 mV (sets Q = 0), +120 mV
* (Q rises: sense_rise_ns), -120 mV (Q falls: sense_fall_ns). In each read both lines start at VDD
* (precharged), one falls by 120 mV in 0.5 ns, SAE rises 1.5 ns later and falls 3 ns after that.
* Figures: sense_rise_ns, sense_fall_ns, sense_ns (the larger). {vdd} and the temperature come from
* the sign-off corner.
.control
tran 5p 30n
meas tran vv find v(vdd) at=1n
let hv = 0.5 * vv
meas tran q1 find v(q) at=9n
meas tran q2 find v(q) at=19n
meas tran q3 find v(q) at=29n
let bad = (q1 gt hv) + (q2 lt hv) + (q3 gt hv)
let read_errors = bad
print read_errors
if bad = 0
  meas tran tr trig v(sae) val=$&hv rise=1 td=10n targ v(q) val=$&hv rise=1 td=10n
  meas tran tf trig v(sae) val=$&hv rise=1 td=20n targ v(q) val=$&hv fall=1 td=20n
  let sense_rise_ns = tr * 1e9
  let sense_fall_ns = tf * 1e9
  let sense_ns = sense_rise_ns
  if sense_fall_ns gt sense_rise_ns
    let sense_ns = sense_fall_ns
  end
  print sense_rise_ns
  print sense_fall_ns
  print sense_ns
else
  echo "sa_delay: Q read back wrong in $&bad of 3 reads: no figure"
end
.endc
.end
