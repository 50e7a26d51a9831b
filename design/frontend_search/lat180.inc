* lat180 in code 0 with its sizes as parameters, for the front-end search only
.subckt latx AP AN BP BN VDD VSS lind=14n rind=0.1 csind=0 cgind=0 cap=2.7 wsw=72 rgnd=20k
xlx_p AP BP coil l={lind} r={rind} cs={csind} cg={cgind}
xlx_n AN BN coil l={lind} r={rind} cs={csind} cg={cgind}
xly_p AP BN coil l={lind} r={rind} cs={csind} cg={cgind}
xly_n AN BP coil l={lind} r={rind} cs={csind} cg={cgind}
xsw_sp AP VSS inner_sp VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={max(1,floor(wsw/5+0.5))} ad={wsw/2*0.29} as={wsw/2*0.29} pd=10 ps=10
xsw_sn AN VSS inner_sn VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={max(1,floor(wsw/5+0.5))} ad={wsw/2*0.29} as={wsw/2*0.29} pd=10 ps=10
xsw_cp AP gon inner_cp VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={max(1,floor(wsw/5+0.5))} ad={wsw/2*0.29} as={wsw/2*0.29} pd=10 ps=10
xsw_cn AN gon inner_cn VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={max(1,floor(wsw/5+0.5))} ad={wsw/2*0.29} as={wsw/2*0.29} pd=10 ps=10
xrg VDD gon VSS sky130_fd_pr__res_high_po w=0.35 l=9
xcx_p BP inner_sp sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap*1000/2)-0.15} l={sqrt(cap*1000/2)-0.15}
xcx_n BN inner_sn sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap*1000/2)-0.15} l={sqrt(cap*1000/2)-0.15}
xcy_p BN inner_cp sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap*1000/2)-0.15} l={sqrt(cap*1000/2)-0.15}
xcy_n BP inner_cn sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap*1000/2)-0.15} l={sqrt(cap*1000/2)-0.15}
cb_sp inner_sp VSS {0.03*cap*1p}
cb_sn inner_sn VSS {0.03*cap*1p}
cb_cp inner_cp VSS {0.03*cap*1p}
cb_cn inner_cn VSS {0.03*cap*1p}
xrdc_p AP VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(rgnd-717.5)/996.3-0.247}
xrdc_n AN VSS VSS sky130_fd_pr__res_high_po w=0.35 l={(rgnd-717.5)/996.3-0.247}
cw_ap AP VSS 25f
cw_an AN VSS 25f
cw_bp BP VSS 25f
cw_bn BN VSS 25f
.ends latx
