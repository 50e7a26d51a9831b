.subckt coil A B l=1n
* series loss for Q = 12 at 3 GHz, constant over frequency
lcoil A mid {l}
rcoil mid B {2*3.14159265*3e9*l/12}
.ends coil
