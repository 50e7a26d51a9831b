CLUPAS front end (lna, lat180, isamp), S-parameters both ways and noise figure
* Input ports terminate the LNA in 100 ohm differential; the output ports look back into
* the interstage amplifier. B2 is taken in both states, since the 180 degree cell must not
* move the interstage output.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/input_coil.sp
.include $ROOT/spice/lat180.sp
.param b2=0

vdd vdd 0 {vdd}
iref 0 iref 100u
xbias iref vdd 0 nb vcas bias

* INPUT COIL
* The chain's input coil, which sits outside the LNA cell because it is a lumped model
xcoil inp inn input_coil

xlna inp inn lna_p lna_n vdd 0 nb vcas lna
xlat180 lna_p lna_n mid_p mid_n b2 vdd 0 lat180
xisamp mid_p mid_n outp outn vdd 0 nb isamp

* CODE BIT
vb2 b2_drive 0 {vdd*b2}
rb2 b2_drive b2 1k

* PORTS
v1 inp 0 dc 0 ac 1 portnum=1 z0=50
v2 inn 0 dc 0 ac 1 portnum=2 z0=50
v3 outp 0 dc 0 ac 1 portnum=3 z0=50
v4 outn 0 dc 0 ac 1 portnum=4 z0=50

* NOISE COPY
* A second front end with its own bias, fed from an ideal balun, shares only the supply.
* The source resistors are held at 290 K (ngspice adds 27 K to an instance temp in .noise)
* and the load is noiseless, so the input-referred noise over 4 k T0 (100 ohm) is F.
iref_noise 0 niref 100u
xnbias niref vdd 0 nnb nvcas bias
vnoise nsource 0 dc 0 ac 1
enoise_p nsource_p 0 nsource 0 0.5
enoise_n nsource_n 0 nsource 0 -0.5
rnoise_p nsource_p ninp 50 temp=-10.15
rnoise_n nsource_n ninn 50 temp=-10.15
xncoil ninp ninn input_coil
xnlna ninp ninn nlna_p nlna_n vdd 0 nnb nvcas lna
rnb2 b2_drive nb2 1k
xnlat180 nlna_p nlna_n nmid_p nmid_n nb2 vdd 0 lat180
xnisamp nmid_p nmid_n nout_p nout_n vdd 0 nnb isamp
rnload_p nout_p 0 50 noisy=0
rnload_n nout_n 0 50 noisy=0

.control
foreach state 0 1
  alterparam b2 = $state
  reset
  sp lin 41 2e9 4e9 0
  wrdata frontend_b2$state S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy all
end

* NOISE
alterparam b2 = 0
reset
noise v(nout_p,nout_n) vnoise lin 41 2e9 4e9
setplot noise1
wrdata frontend_noise inoise_spectrum
.endc
.end
