.subckt lna INP INN OUTP OUTN VDD VSS NB VCAS

* INPUT COUPLING
xcin_p INP gate_p sky130_fd_pr__cap_mim_m3_1 w=46 l=46 ; 4.3 pF, larger adds more bottom plate than it saves at 2 GHz
xcin_n INN gate_n sky130_fd_pr__cap_mim_m3_1 w=46 l=46
cw_cin_p INP VSS 128f ; bottom plate, on the source side
cw_cin_n INN VSS 128f

* GATE BIAS
* A one-finger replica of the input device, at about its current density, sits on a
* resistor, so the gates rest one Vgs above that drop and the tail gets about 0.19 V.
xrsink pref NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA
xrdiode pref pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrsource vgate pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; 90 uA
xreplica vgate vgate vrep VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one input finger
xrrep vrep VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4.5 ; 2.6 kOhm
xcgate vgate VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb_p vgate gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; 10 kOhm, far above the 50 ohm source
xrb_n vgate gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=9

* INPUT PAIR AND CASCODES
xm1p mid_p gate_p tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; gm/Id 10.5 at 4.8 mA, wider spoils Sdd11 at 4 GHz
xm1n mid_n gate_n tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xm2p drain_p VCAS mid_p VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xm2n drain_n VCAS mid_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* TAIL
xtail tail NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2700 nf=540 ad=391.5 as=392.9 pd=2857 ps=2867 ; 9.6 mA, 11 % under 4 uA/um at 0.19 V

* LOADS
* Four units of 628 ohm, the unit that makes VCAS in the bias block. The 0.75 V drop
* leaves the stack its saturation margin at ss_hot, where the resistors are 17 % high.
xrl_p1 VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_p2 VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_p3 VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_p4 VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_n1 VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_n2 VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_n3 VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrl_n4 VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=9.8

* SHUNT FEEDBACK
* The MIM blocks DC so the output can sit below the gate. It sits in the middle of the
* 160 ohm feedback resistor, where its bottom plate loads neither the gate nor the drain.
xrf1_p1 drain_p fb_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.54 ; 160 ohm, 80 ohm a half, the largest that holds Sdd11 at ss_hot and ff_cold
xrf1_p2 drain_p fb_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xcf_p fb_p fbg_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xrf2_p1 fbg_p gate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xrf2_p2 fbg_p gate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xrf1_n1 drain_n fb_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xrf1_n2 drain_n fb_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xcf_n fb_n fbg_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf2_n1 fbg_n gate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
xrf2_n2 fbg_n gate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.54
cw_cf_p fb_p VSS 55f ; bottom plate
cw_cf_n fb_n VSS 55f

* OUTPUT COUPLING
* Only 1 pF, because its reactance lifts the load at the top of the band and holds the
* input match there. A larger MIM gives 1 dB more gain but fails Sdd11 at ss_hot.
xcout_p drain_p OUTP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcout_n drain_n OUTN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_cout_p OUTP VSS 30f ; bottom plate, on the lattice side
cw_cout_n OUTN VSS 30f

* PORT DC RETURNS
* With both ports AC-coupled the LNA alone is almost lossless below 0.3 GHz, where the
* opened feedback MIM left mu at 0.995. A few kOhm to VSS at each port restores mu > 1.
xrin_p INP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; 10 kOhm, 0.02 dB of noise figure
xrin_n INN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrout_p OUTP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4 ; 5 kOhm
xrout_n OUTN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4

* WIRE LOADS
cw_gate_p gate_p VSS 20f
cw_gate_n gate_n VSS 20f
cw_mid_p mid_p VSS 10f
cw_mid_n mid_n VSS 10f
cw_drain_p drain_p VSS 30f
cw_drain_n drain_n VSS 30f
cw_tail tail VSS 30f
cw_vgate vgate VSS 10f
.ends lna
