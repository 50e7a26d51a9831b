.subckt case_core SAP SBP SAN SBN CAP CBN CAN CBP B VDD VSS
Xspsw SAP gate_sp inner_sp VSS sky130_fd_pr__nfet_01v8 ad=57.616667 pd=330.380000 as=56.166667 ps=319.800000 w=300 l=0.15 nf=60
Xspc0 SBP inner_sp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xspc1 SBP inner_sp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xsnsw SAN gate_sn inner_sn VSS sky130_fd_pr__nfet_01v8 ad=57.616667 pd=330.380000 as=56.166667 ps=319.800000 w=300 l=0.15 nf=60
Xsnc0 SBN inner_sn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xsnc1 SBN inner_sn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xcpsw CAP gate_cp inner_cp VSS sky130_fd_pr__nfet_01v8 ad=10.811111 pd=63.880000 as=9.361111 ps=53.300000 w=50 l=0.15 nf=10
Xcpc0 CBN inner_cp sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Xcnsw CAN gate_cn inner_cn VSS sky130_fd_pr__nfet_01v8 ad=10.811111 pd=63.880000 as=9.361111 ps=53.300000 w=50 l=0.15 nf=10
Xcnc0 CBP inner_cn sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw13 SBP inner_sp 1.165000000e-13
Cw14 SAP inner_sp 6.040000000e-14
Cw15 inner_sp VSS 3.280000000e-14
Cw16 gate_sp VSS 1.400000000e-14
Cw17 SBN inner_sn 1.165000000e-13
Cw18 SAN inner_sn 6.040000000e-14
Cw19 inner_sn VSS 3.280000000e-14
Cw20 gate_sn VSS 1.400000000e-14
Cw21 CBN inner_cp 2.145000000e-14
Cw22 CAP inner_cp 1.040000000e-14
Cw23 inner_cp VSS 1.680000000e-14
Cw24 gate_cp VSS 4.000000000e-15
Cw25 CBP inner_cn 2.145000000e-14
Cw26 CAN inner_cn 1.040000000e-14
Cw27 inner_cn VSS 1.680000000e-14
Cw28 gate_cn VSS 4.000000000e-15
Cw29a SAP VSS 1.000000000e-14
Cw29b CAP VSS 5.000000000e-15
Cw30a SAN VSS 1.000000000e-14
Cw30b CAN VSS 5.000000000e-15
Cw31a SBP VSS 7.250000000e-15
Cw31b CBP VSS 3.625000000e-15
Cw32a SBN VSS 7.250000000e-15
Cw32b CBN VSS 3.625000000e-15
Cw33 inner_cp inner_cn 5.800000000e-15
Cw34 SAP gate_sp 2.000000000e-15
.ends case_core
