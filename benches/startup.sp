CLUPAS start-up after a 1 us supply ramp, reference current on
.include $ROOT/benches/chain.inc
xdut inp inn outp outn b2 b1 b0 iref vdd 0 clupas

* SUPPLY AND REFERENCE
* the bits come from logic on the same supply, so they ramp with it (code 5)
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref 100u
rb2 vdd b2 1k
rb1 0 b1 1k
rb0 vdd b0 1k

* PORTS
rsource_p inp 0 50
rsource_n inn 0 50
rload_p outp 0 50
rload_n outn 0 50

.control
save i(vdd) v(vdd) xdut.nb xdut.vcas xdut.xlna.drain_p xdut.xlna.drain_n xdut.xisamp.drain_p xdut.xisamp.drain_n xdut.lna_p xdut.mid_p xdut.isa_p xdut.pair_p xdut.out_p
tran 2n 8u 0 10n
wrdata startup_nodes i(vdd) v(xdut.nb) v(xdut.vcas) v(xdut.xlna.drain_p) v(xdut.xlna.drain_n) v(xdut.xisamp.drain_p) v(xdut.xisamp.drain_n) v(xdut.lna_p) v(xdut.mid_p) v(xdut.isa_p) v(xdut.pair_p) v(xdut.out_p)
.endc
.end
