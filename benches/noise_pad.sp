CLUPAS noise bench check, 6 dB resistive pad at the corner's temperature
* The same source and load as the chain's noise bench around a 100 ohm differential pi pad
* of 6.00 dB loss. Its noise figure is known at any temperature of the pad, and the source
* must read 290 K whatever the corner. ngspice 45 takes a resistor's noise at its instance
* temp plus 27 K, so -10.15 C gives 290 K.

* SOURCE
vin source 0 dc 0 ac 1
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
rsource_p source_p inp 50 temp=-10.15
rsource_n source_n inn 50 temp=-10.15

* PAD
rshunt_ip inp 0 150.48
rseries_p inp outp 37.35
rshunt_op outp 0 150.48
rshunt_in inn 0 150.48
rseries_n inn outn 37.35
rshunt_on outn 0 150.48

* LOAD
rload_p outp 0 50 noisy=0
rload_n outn 0 50 noisy=0

.control
noise v(outp,outn) vin lin 41 2e9 4e9
setplot noise1
wrdata noise_pad inoise_spectrum
.endc
.end
