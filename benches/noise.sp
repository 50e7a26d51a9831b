CLUPAS noise figure, 2 to 4 GHz, eight codes
.include $ROOT/benches/chain_codes.inc

* SOURCE
* Ideal balun from vin. The source resistors stay at 290 K at every corner, so the
* input-referred noise over 4 k T0 (100 ohm) is the noise factor. ngspice 45 takes a
* resistor's noise at its instance temp plus 27 K, so -10.15 C gives 290 K.
vin source 0 dc 0 ac 1
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
rsource_p source_p inp 50 temp=-10.15
rsource_n source_n inn 50 temp=-10.15

* LOAD
rload_p outp 0 50 noisy=0
rload_n outn 0 50 noisy=0

.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  noise v(outp,outn) vin lin 41 2e9 4e9
  setplot noise1
  wrdata noise_code$c inoise_spectrum
  destroy all
end
.endc
.end
