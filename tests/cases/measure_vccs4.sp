Non-reciprocal resistive 4-port for the wrdata layout of S-parameters
* Port resistors to ground and one transconductance for every ordered pair,
* so each S_i_j differs from S_j_i. Run with ngspice -b from this folder.
.option num_threads=1

v1 p1 0 dc 0 ac 1 portnum=1 z0=50
v2 p2 0 dc 0 ac 1 portnum=2 z0=50
v3 p3 0 dc 0 ac 1 portnum=3 z0=50
v4 p4 0 dc 0 ac 1 portnum=4 z0=50

r1 p1 0 40
r2 p2 0 60
r3 p3 0 80
r4 p4 0 100
c3 p3 0 1p

* current into node i set by the voltage at port j
g12 0 p1 p2 0 1m
g13 0 p1 p3 0 2m
g14 0 p1 p4 0 3m
g21 0 p2 p1 0 4m
g23 0 p2 p3 0 5m
g24 0 p2 p4 0 6m
g31 0 p3 p1 0 7m
g32 0 p3 p2 0 8m
g34 0 p3 p4 0 9m
g41 0 p4 p1 0 10m
g42 0 p4 p2 0 11m
g43 0 p4 p3 0 12m

.control
sp lin 11 1e9 3e9 0
wrdata measure_vccs4.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
set wr_singlescale
set wr_vecnames
wrdata measure_vccs4_single.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
