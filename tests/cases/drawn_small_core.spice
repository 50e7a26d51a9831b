.subckt case_core SAP SBP SAN SBN CAP CBN CAN CBP B VDD VSS
Xspsw SAP gate_sp inner_sp VSS sky130_fd_pr__nfet_01v8 ad=20.172222 pd=117.180000 as=18.722222 ps=106.600000 w=100 l=0.15 nf=20
Xspc0 SBP inner_sp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xsnsw SAN gate_sn inner_sn VSS sky130_fd_pr__nfet_01v8 ad=20.172222 pd=117.180000 as=18.722222 ps=106.600000 w=100 l=0.15 nf=20
Xsnc0 SBN inner_sn sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xcpsw CAP gate_cp inner_cp VSS sky130_fd_pr__nfet_01v8 ad=5.194444 pd=31.900000 as=3.744444 ps=21.320000 w=20 l=0.15 nf=4
Xcpc0 CBN inner_cp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Xcnsw CAN gate_cn inner_cn VSS sky130_fd_pr__nfet_01v8 ad=5.194444 pd=31.900000 as=3.744444 ps=21.320000 w=20 l=0.15 nf=4
Xcnc0 CBP inner_cn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw11 SBP inner_sp 3.760000000e-14
Cw12 SAP inner_sp 2.040000000e-14
Cw13 inner_sp VSS 1.460000000e-14
Cw14 gate_sp VSS 8.000000000e-15
Cw15 SBN inner_sn 3.760000000e-14
Cw16 SAN inner_sn 2.040000000e-14
Cw17 inner_sn VSS 1.460000000e-14
Cw18 gate_sn VSS 8.000000000e-15
Cw19 CBN inner_cp 9.800000000e-15
Cw20 CAP inner_cp 4.400000000e-15
Cw21 inner_cp VSS 1.412000000e-14
Cw22 gate_cp VSS 3.100000000e-15
Cw23 CBP inner_cn 9.800000000e-15
Cw24 CAN inner_cn 4.400000000e-15
Cw25 inner_cn VSS 1.412000000e-14
Cw26 gate_cn VSS 3.100000000e-15
Cw27a SAP VSS 1.000000000e-14
Cw27b CAP VSS 5.000000000e-15
Cw28a SAN VSS 1.000000000e-14
Cw28b CAN VSS 5.000000000e-15
Cw29a SBP VSS 4.000000000e-15
Cw29b CBP VSS 2.000000000e-15
Cw30a SBN VSS 4.000000000e-15
Cw30b CBN VSS 2.000000000e-15
Cw31 inner_cp inner_cn 5.800000000e-15
Cw32 SAP gate_sp 2.000000000e-15
.ends case_core
