* CHAIN, SUPPLY AND REFERENCE
.include $ROOT/benches/chain.inc
.param code=0
xdut inp inn outp outn b2 b1 b0 iref vdd 0 clupas
vdd vdd 0 {vdd}
iref 0 iref 100u

* CODE BITS
* static levels through 1 kOhm, from the parameter code
vb2 b2_drive 0 {vdd*floor(code/4)}
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
