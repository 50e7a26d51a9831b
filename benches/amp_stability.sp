CLUPAS amplifiers alone, mixed-mode S-parameters, 0.1 to 12 GHz
* Each amplifier sits between four 50 ohm single-ended ports, which stand in for ideal
* baluns with 100 ohm differential ports. The two circuits share nothing but the supply,
* so one run gives both 4-ports.

vdd vdd 0 {vdd}

* LNA
* with the chain's input coil across its pins, which the chain holds outside the LNA cell
* because the coil is a lumped model
.include $ROOT/spice/coil.sp
.include $ROOT/spice/input_coil.sp
iref_lna 0 iref_lna 100u
xbias_lna iref_lna vdd 0 nb_lna vcas_lna bias
xcoil lna_inp lna_inn input_coil
xlna lna_inp lna_inn lna_outp lna_outn vdd 0 nb_lna vcas_lna lna
v1 lna_inp 0 dc 0 ac 1 portnum=1 z0=50
v2 lna_inn 0 dc 0 ac 1 portnum=2 z0=50
v3 lna_outp 0 dc 0 ac 1 portnum=3 z0=50
v4 lna_outn 0 dc 0 ac 1 portnum=4 z0=50

* INTERSTAGE AMPLIFIER
iref_isamp 0 iref_isamp 100u
xbias_isamp iref_isamp vdd 0 nb_isamp vcas_isamp bias
xisamp isamp_inp isamp_inn isamp_outp isamp_outn vdd 0 nb_isamp isamp
v5 isamp_inp 0 dc 0 ac 1 portnum=5 z0=50
v6 isamp_inn 0 dc 0 ac 1 portnum=6 z0=50
v7 isamp_outp 0 dc 0 ac 1 portnum=7 z0=50
v8 isamp_outn 0 dc 0 ac 1 portnum=8 z0=50

.control
sp dec 40 1e8 12e9 0
wrdata amp_lna S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
wrdata amp_isamp S_5_5 S_5_6 S_5_7 S_5_8 S_6_5 S_6_6 S_6_7 S_6_8 S_7_5 S_7_6 S_7_7 S_7_8 S_8_5 S_8_6 S_8_7 S_8_8
destroy all

* band only, for the 180 degree cell's synthesis
sp lin 41 2e9 4e9 0
wrdata band_lna S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
wrdata band_isamp S_5_5 S_5_6 S_5_7 S_5_8 S_6_5 S_6_6 S_6_7 S_6_8 S_7_5 S_7_6 S_7_7 S_7_8 S_8_5 S_8_6 S_8_7 S_8_8
.endc
.end
