.subckt case_core AP AN BP BN B VDD VSS
Xspsw AP gate_sp inner_sp VSS sky130_fd_pr__nfet_01v8 ad=57.616667 pd=330.380000 as=56.166667 ps=319.800000 w=300 l=0.15 nf=60
Xspc0 BP inner_sp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xspc1 BP inner_sp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xsnsw AN gate_sn inner_sn VSS sky130_fd_pr__nfet_01v8 ad=57.616667 pd=330.380000 as=56.166667 ps=319.800000 w=300 l=0.15 nf=60
Xsnc0 BN inner_sn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xsnc1 BN inner_sn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Xcpsw AP gate_cp inner_cp VSS sky130_fd_pr__nfet_01v8 ad=10.811111 pd=63.880000 as=9.361111 ps=53.300000 w=50 l=0.15 nf=10
Xcpc0 BN inner_cp sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Xcnsw AN gate_cn inner_cn VSS sky130_fd_pr__nfet_01v8 ad=10.811111 pd=63.880000 as=9.361111 ps=53.300000 w=50 l=0.15 nf=10
Xcnc0 BP inner_cn sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw13 BP inner_sp 1.165000000e-13
Cw14 AP inner_sp 6.040000000e-14
Cw15 inner_sp VSS 3.280000000e-14
Cw16 gate_sp VSS 1.400000000e-14
Cw17 BN inner_sn 1.165000000e-13
Cw18 AN inner_sn 6.040000000e-14
Cw19 inner_sn VSS 3.280000000e-14
Cw20 gate_sn VSS 1.400000000e-14
Cw21 BN inner_cp 2.145000000e-14
Cw22 AP inner_cp 1.040000000e-14
Cw23 inner_cp VSS 1.680000000e-14
Cw24 gate_cp VSS 4.000000000e-15
Cw25 BP inner_cn 2.145000000e-14
Cw26 AN inner_cn 1.040000000e-14
Cw27 inner_cn VSS 1.680000000e-14
Cw28 gate_cn VSS 4.000000000e-15
Cw29 AP VSS 1.500000000e-14
Cw30 AN VSS 1.500000000e-14
Cw31 BP VSS 1.087500000e-14
Cw32 BN VSS 1.087500000e-14
Cw33 inner_cp inner_cn 5.800000000e-15
Cw34 AP gate_sp 2.000000000e-15
.ends case_core
