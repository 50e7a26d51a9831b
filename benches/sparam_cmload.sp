CLUPAS mixed-mode S-parameters into a load biased at 0.9 V, 2 to 4 GHz, eight codes
* Four 50 ohm single-ended ports stand in for ideal baluns with 100 ohm differential ports;
* the post script forms the differential and common modes. The output ports hold the
* load's common mode at 0.9 V, as a mixer or combiner input may.
.include $ROOT/benches/chain_codes.inc

* PORTS
v1 inp 0 dc 0 ac 1 portnum=1 z0=50
v2 inn 0 dc 0 ac 1 portnum=2 z0=50
v3 outp 0 dc 0.9 ac 1 portnum=3 z0=50
v4 outn 0 dc 0.9 ac 1 portnum=4 z0=50

.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  sp lin 41 2e9 4e9 0
  wrdata sparam_code$c S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy all
end
.endc
.end
