* VCAS stays in the port list for the benches and the chain. The cascodes here take their
* gates from local references, so VCAS is not used inside.
.subckt lna INP INN OUTP OUTN VDD VSS NB VCAS

* INPUT COUPLING
* Each gate has its own MIM, because the NMOS and PMOS gates sit at separate DC levels.
* Both bottom plates face the pin, where the input coil tunes them out with the gates.
xcn_p INP ngate_p sky130_fd_pr__cap_mim_m3_1 w=41.03 l=41.03 ; 3.39 pF, front-end search, larger adds bottom plate at the pin
xcn_n INN ngate_n sky130_fd_pr__cap_mim_m3_1 w=41.03 l=41.03
xcp_p INP pgate_p sky130_fd_pr__cap_mim_m3_1 w=41.03 l=41.03 ; 3.39 pF, against about 0.5 pF of PMOS gate
xcp_n INN pgate_n sky130_fd_pr__cap_mim_m3_1 w=41.03 l=41.03
cw_cin_p INP VSS 203f ; bottom plates, 3 % of both MIMs
cw_cin_n INN VSS 203f

* NMOS GATE REPLICA
* One finger of the input device under its cascode's current density, so the gates rest
* at the Vgs that gives the input pair its current with the cascode's Vds below it.
xrsink pref NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA
xrdiode pref pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrsource nbias pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=56.75 nf=2 ad=8.23 as=16.46 pd=57.33 ps=114.7 ; 113 uA, one finger's share of 5.9 mA
xreplica replica_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger of xmn
xreplicac nbias ncas_bias replica_mid VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.27 nf=1 ad=0.948 as=0.948 pd=7.12 ps=7.12 ; xmnc's density
xcnbias nbias VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbn_p nbias ngate_p VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; 10 kOhm, far above the 50 ohm source
xrbn_n nbias ngate_n VSS sky130_fd_pr__res_high_po w=0.35 l=9

* PMOS GATES FROM THE COMMON MODE
* The PMOS gates take the output common mode through 10 kOhm, so each PMOS conducts
* what its NMOS sinks and the output rests one PMOS Vsg below VDD.
xrbp_p ocm pgate_p VSS sky130_fd_pr__res_high_po w=0.35 l=9.07
xrbp_n ocm pgate_n VSS sky130_fd_pr__res_high_po w=0.35 l=9.07

* CURRENT-REUSE STACK
xmn_p ncas_p ngate_p VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7 ; gm/Id 11.1 at 5.1 mA, 12.4 at ss_cold against the 13.5 row
xmn_n ncas_n ngate_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=260 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7
xmnc_p drain_p ncas_bias ncas_p VSS sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
xmnc_n drain_n ncas_bias ncas_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
xmpc_p drain_p pcas_bias pcas_p VDD sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xmpc_n drain_n pcas_bias pcas_n VDD sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xmp_p pcas_p pgate_p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 ; front-end search, wider costs match at 4 GHz
xmp_n pcas_n pgate_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* CASCODE GATES
* Each reference is a diode at its cascode's current density on a resistor, which sets
* the Vds of the input device under it.
xpncas ncas_bias pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 40 uA
xncasd ncas_bias ncas_bias ncas_ref VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.15 nf=1 ad=0.334 as=0.334 pd=2.88 ps=2.88
xrncas ncas_ref VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.79 ; 7.5 kOhm, 0.3 V across xmn
xpsink pcas_bias NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 40 uA
xpcasd pcas_bias pcas_bias pcas_ref VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.36 nf=1 ad=0.394 as=0.394 pd=3.3 ps=3.3
xrpcas VDD pcas_ref VSS sky130_fd_pr__res_high_po w=0.69 l=28.03 ; 13.75 kOhm, 0.55 V across xmp, which holds xmp at 85 C and 1.71 V
xcncas ncas_bias VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpcas pcas_bias VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpref pref VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* LOAD
* The stack's current never flows in the load, which only sets the gain with the lattice
* in parallel. Its centre ocm is a virtual ground for the differential signal.
xrl_p drain_p ocm VSS sky130_fd_pr__res_high_po w=5.73 l=19.19 ; 1.16 kOhm, front-end search
xrl_n drain_n ocm VSS sky130_fd_pr__res_high_po w=5.73 l=19.19
* 5 pF at the centre keeps the common-mode pole of the 1.16 kOhm loads near 55 MHz. With
* 15 pF the pole fell to 18 MHz and the chain oscillated there in common mode at ss_hot and
* ss_cold, against the interstage input's negative common-mode resistance below 40 MHz.
xcocm ocm VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* SHUNT FEEDBACK
* 182 ohm from each drain to its own pin, in two halves with a MIM between them for DC.
* The bottom plate sits in the middle, where it loads neither the pin nor the drain.
xrf1_p1 drain_p fb_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.92 ; two 182 ohm in parallel, front-end search with the coils' capacitance
xrf1_p2 drain_p fb_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xcf_p fb_p fbg_p sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
xrf2_p1 fbg_p INP VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xrf2_p2 fbg_p INP VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xrf1_n1 drain_n fb_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xrf1_n2 drain_n fb_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xcf_n fb_n fbg_n sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrf2_n1 fbg_n INN VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
xrf2_n2 fbg_n INN VSS sky130_fd_pr__res_high_po w=5.73 l=1.92
cw_cf_p fb_p VSS 60f ; bottom plate
cw_cf_n fb_n VSS 60f

* OUTPUT COUPLING
xcout_p drain_p OUTP sky130_fd_pr__cap_mim_m3_1 w=33.15 l=33.15 ; 2.22 pF, front-end search
xcout_n drain_n OUTN sky130_fd_pr__cap_mim_m3_1 w=33.15 l=33.15
cw_cout_p OUTP VSS 67f ; bottom plate, on the lattice side
cw_cout_n OUTN VSS 67f

* PORT DC RETURNS
* With both ports AC-coupled the LNA alone is almost lossless well below the band, and
* a few kOhm to VSS at each port keeps mu above 1 there.
xrin_p INP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; 10 kOhm
xrin_n INN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrout_p OUTP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.04 ; 2 kOhm, 5 kOhm left mu of the common mode at 0.995 near 0.1 GHz
xrout_n OUTN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.04

* WIRE LOADS
cw_ngate_p ngate_p VSS 20f
cw_ngate_n ngate_n VSS 20f
cw_pgate_p pgate_p VSS 20f
cw_pgate_n pgate_n VSS 20f
cw_drain_p drain_p VSS 40f
cw_drain_n drain_n VSS 40f
cw_nbias nbias VSS 10f
.ends lna
