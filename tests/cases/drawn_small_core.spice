.subckt case_core AP AN BP BN B VDD VSS
Xspsw AP gate_sp inner_sp VSS sky130_fd_pr__nfet_01v8 ad=20.172222 pd=117.180000 as=18.722222 ps=106.600000 w=100 l=0.15 nf=20
Xspc0 BP inner_sp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xsnsw AN gate_sn inner_sn VSS sky130_fd_pr__nfet_01v8 ad=20.172222 pd=117.180000 as=18.722222 ps=106.600000 w=100 l=0.15 nf=20
Xsnc0 BN inner_sn sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xcpsw AP gate_cp inner_cp VSS sky130_fd_pr__nfet_01v8 ad=5.194444 pd=31.900000 as=3.744444 ps=21.320000 w=20 l=0.15 nf=4
Xcpc0 BN inner_cp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Xcnsw AN gate_cn inner_cn VSS sky130_fd_pr__nfet_01v8 ad=5.194444 pd=31.900000 as=3.744444 ps=21.320000 w=20 l=0.15 nf=4
Xcnc0 BP inner_cn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw11 BP inner_sp 3.760000000e-14
Cw12 AP inner_sp 2.040000000e-14
Cw13 inner_sp VSS 1.460000000e-14
Cw14 gate_sp VSS 8.000000000e-15
Cw15 BN inner_sn 3.760000000e-14
Cw16 AN inner_sn 2.040000000e-14
Cw17 inner_sn VSS 1.460000000e-14
Cw18 gate_sn VSS 8.000000000e-15
Cw19 BN inner_cp 9.800000000e-15
Cw20 AP inner_cp 4.400000000e-15
Cw21 inner_cp VSS 1.412000000e-14
Cw22 gate_cp VSS 3.100000000e-15
Cw23 BP inner_cn 9.800000000e-15
Cw24 AN inner_cn 4.400000000e-15
Cw25 inner_cn VSS 1.412000000e-14
Cw26 gate_cn VSS 3.100000000e-15
Cw27 AP VSS 1.500000000e-14
Cw28 AN VSS 1.500000000e-14
Cw29 BP VSS 6.000000000e-15
Cw30 BN VSS 6.000000000e-15
Cw31 inner_cp inner_cn 5.800000000e-15
Cw32 AP gate_sp 2.000000000e-15
.ends case_core
