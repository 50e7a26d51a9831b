.subckt isamp INP INN OUTP OUTN VDD VSS NB

* INPUT COUPLING AND TERMINATION
* The NMOS and PMOS gates sit at separate DC levels, so each has its own MIM. Their two
* bias resistors in parallel terminate lat180 in about 1 kOhm differential.
* The NMOS MIM is kept twice the PMOS one. The common-mode loop drives the PMOS gate
* against the NMOS gate's signal, and with a smaller ratio the common-mode input
* resistance goes negative below 40 MHz.
xcinn_p ngate_p INP sky130_fd_pr__cap_mim_m3_1 w=38.96 l=38.96 ; 3.06 pF, front-end search, its bottom plate loads lat180
xcinn_n ngate_n INN sky130_fd_pr__cap_mim_m3_1 w=38.96 l=38.96
xcinp_p pgate_p INP sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; 1.53 pF
xcinp_n pgate_n INN sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xrbias_p nbias ngate_p VSS sky130_fd_pr__res_high_po w=5.73 l=16.04 ; 983 ohm, front-end search, half the termination
xrbias_n nbias ngate_n VSS sky130_fd_pr__res_high_po w=5.73 l=16.04
xrfb_p ocm pgate_p VSS sky130_fd_pr__res_high_po w=5.73 l=16.04 ; 983 ohm, other half
xrfb_n ocm pgate_n VSS sky130_fd_pr__res_high_po w=5.73 l=16.04

* CURRENT-REUSE STACK
xmp_p pcas_p pgate_p VDD VDD sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.3 ; gm/Id 10, wider only adds input capacitance
xmp_n pcas_n pgate_n VDD VDD sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.3
xmpc_p drain_p pcas_bias pcas_p VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9 ; narrow for less drain capacitance, it has Vsd to spare
xmpc_n drain_n pcas_bias pcas_n VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
xmnc_p drain_p ncas_bias ncas_p VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 ; small drain capacitance, enough gm for the cascode node
xmnc_n drain_n ncas_bias ncas_n VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmn_p ncas_p ngate_p VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=0.15 nf=18 ad=28.71 as=31.9 pd=203.2 ps=225.8 ; gm/Id 13 at 2.1 mA
xmn_n ncas_n ngate_n VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=0.15 nf=18 ad=28.71 as=31.9 pd=203.2 ps=225.8

* LOAD AND OUTPUT
* The load centre ocm is a virtual ground for the differential signal, so the feedback
* to the PMOS gates carries only the common mode, and the MIM makes that DC only.
xrload_p drain_p ocm VSS sky130_fd_pr__res_high_po w=5.73 l=0.96 ; 127 ohm, sets the output resistance seen by the pair and the gain
xrload_n drain_n ocm VSS sky130_fd_pr__res_high_po w=5.73 l=0.96
xcocm ocm VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 ; 10 pF, common-mode loop crosses near 100 MHz
xcout_p drain_p OUTP sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 ; 6 pF, a larger MIM's bottom plate costs more gain than its reactance saves
xcout_n drain_n OUTN sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* NMOS GATE REPLICA
xnsink pmirror NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA
xpdiode pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpreplica nbias pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=58.3 l=0.5 nf=12 ad=8.45 as=9.86 pd=61.8 ps=72.1 ; 117 uA, one finger of xmn at 2.1 mA
xreplica replica_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; one finger of xmn
xreplicac nbias ncas_bias replica_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; xmnc's density, so the replica sees the Vds of xmn

* CASCODE GATES
* Each reference is a diode at its cascode's current density on a resistor, which sets
* the Vds of the input device under it.
xpncas ncas_bias pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 40 uA
xncasd ncas_bias ncas_bias ncas_ref VSS sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 nf=1 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrncas ncas_ref VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.2 ; 6.25 kohm, 0.25 V across xmn
xpsink pcas_bias NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 40 uA
xpcasd pcas_bias pcas_bias pcas_ref VDD sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 nf=1 ad=0.62 as=0.62 pd=4.84 ps=4.84
xrpcas VDD pcas_ref VSS sky130_fd_pr__res_high_po w=0.69 l=17.5 ; 8.75 kohm, 0.35 V across xmp

* DECOUPLING
xcnbias nbias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcncas ncas_bias VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpcas pcas_bias VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpmirror pmirror VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
* bottom plates of the coupling MIMs, 3 % of each, on the port side
cw_inp INP VSS 138f
cw_inn INN VSS 138f
cw_outp OUTP VSS 180f
cw_outn OUTN VSS 180f
cw_drain_p drain_p VSS 20f
cw_drain_n drain_n VSS 20f
cw_ngate_p ngate_p VSS 5f
cw_ngate_n ngate_n VSS 5f
cw_pgate_p pgate_p VSS 5f
cw_pgate_n pgate_n VSS 5f
.ends isamp
