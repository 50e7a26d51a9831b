.subckt coil A B l=1n r=0.1 cs=0 cg=0
* pi model of the planned spiral: series loss for Q = 12 at 3 GHz, the underpass across
* the coil and half the trace's oxide capacitance to the substrate (node 0) at each end
lcoil A mid {l}
rcoil mid B {r}
cacross A B {cs}
cground_a A 0 {cg}
cground_b B 0 {cg}
.ends coil
