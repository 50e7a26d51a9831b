* the LNA with its sizes as parameters, for the front-end search only
.subckt lnax INP INN OUTP OUTN VDD VSS NB
+ wn=240 wnc=160 wp=400 wpc=200 iside=4.5m cn=3.8 cp=3.8 rf=300 rl=400 cf=2 cout=4 rgp=10k rcasn=0.3 rcasp=0.35
* couplers, bottom plates on the pin
xcn_p INP gn_p sky130_fd_pr__cap_mim_m3_1 w={sqrt(cn*1000/2)-0.15} l={sqrt(cn*1000/2)-0.15}
xcn_n INN gn_n sky130_fd_pr__cap_mim_m3_1 w={sqrt(cn*1000/2)-0.15} l={sqrt(cn*1000/2)-0.15}
xcp_p INP gp_p sky130_fd_pr__cap_mim_m3_1 w={sqrt(cp*1000/2)-0.15} l={sqrt(cp*1000/2)-0.15}
xcp_n INN gp_n sky130_fd_pr__cap_mim_m3_1 w={sqrt(cp*1000/2)-0.15} l={sqrt(cp*1000/2)-0.15}
cbp_p INP VSS {0.03*(cn+cp)*1p}
cbp_n INN VSS {0.03*(cn+cp)*1p}
* nmos gate bias
xrsink pref NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdiode pref pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrsource vgate pref VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w={10*iside*5/wn/20u} nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xreplica rmid vgate VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicac vgate ncas rmid VSS sky130_fd_pr__nfet_01v8 l=0.15 w={5*wnc/wn} nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcgate vgate VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb_p vgate gn_p VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrb_n vgate gn_n VSS sky130_fd_pr__res_high_po w=0.35 l=9
* pmos gates from the common mode
xrgp_p ocm gp_p VSS sky130_fd_pr__res_high_po w=0.35 l={(rgp-717.5)/996.3-0.247}
xrgp_n ocm gp_n VSS sky130_fd_pr__res_high_po w=0.35 l={(rgp-717.5)/996.3-0.247}
* stacks
xmn_p nc_p gn_p VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf={wn/5} ad={wn/10*1.45} as={(wn/10+1)*1.45} pd={wn/10*10.58} ps={(wn/10+1)*10.58}
xmn_n nc_n gn_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf={wn/5} ad={wn/10*1.45} as={(wn/10+1)*1.45} pd={wn/10*10.58} ps={(wn/10+1)*10.58}
xmnc_p drain_p ncas nc_p VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wnc} nf={wnc/5} ad={wnc/10*1.45} as={(wnc/10+1)*1.45} pd={wnc/10*10.58} ps={(wnc/10+1)*10.58}
xmnc_n drain_n ncas nc_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wnc} nf={wnc/5} ad={wnc/10*1.45} as={(wnc/10+1)*1.45} pd={wnc/10*10.58} ps={(wnc/10+1)*10.58}
xmpc_p drain_p pcas pc_p VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wpc} nf={wpc/5} ad={wpc/10*1.45} as={(wpc/10+1)*1.45} pd={wpc/10*10.58} ps={(wpc/10+1)*10.58}
xmpc_n drain_n pcas pc_n VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wpc} nf={wpc/5} ad={wpc/10*1.45} as={(wpc/10+1)*1.45} pd={wpc/10*10.58} ps={(wpc/10+1)*10.58}
xmp_p pc_p gp_p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf={wp/5} ad={wp/10*1.45} as={(wp/10+1)*1.45} pd={wp/10*10.58} ps={(wp/10+1)*10.58}
xmp_n pc_n gp_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf={wp/5} ad={wp/10*1.45} as={(wp/10+1)*1.45} pd={wp/10*10.58} ps={(wp/10+1)*10.58}
* cascode references
xpncas ncas pref VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xncasd ncas ncas ncas_ref VSS sky130_fd_pr__nfet_01v8 w={40u*wnc/iside} l=0.15 nf=1 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrncas ncas_ref VSS VSS sky130_fd_pr__res_high_po w=0.69 l={(rcasn/40u-409.4)/471.7-0.247}
xpsink pcas NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpcasd pcas pcas pcas_ref VDD sky130_fd_pr__pfet_01v8 w={40u*wpc/iside} l=0.15 nf=1 ad=0.62 as=0.62 pd=4.84 ps=4.84
xrpcas VDD pcas_ref VSS sky130_fd_pr__res_high_po w=0.69 l={(rcasp/40u-409.4)/471.7-0.247}
xcncas ncas VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpcas pcas VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpref pref VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* load to the common mode
xrl_p drain_p ocm VSS sky130_fd_pr__res_high_po w=5.73 l={(rl/2-58.75)/56.73-0.247}
xrl_n drain_n ocm VSS sky130_fd_pr__res_high_po w=5.73 l={(rl/2-58.75)/56.73-0.247}
xcocm ocm VSS sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
* shunt feedback to the pin
xrf1_p drain_p fb_p VSS sky130_fd_pr__res_high_po w=5.73 l={(rf/2-58.75)/56.73-0.247}
xcf_p fb_p fbg_p sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf*1000/2)-0.15} l={sqrt(cf*1000/2)-0.15}
xrf2_p fbg_p INP VSS sky130_fd_pr__res_high_po w=5.73 l={(rf/2-58.75)/56.73-0.247}
xrf1_n drain_n fb_n VSS sky130_fd_pr__res_high_po w=5.73 l={(rf/2-58.75)/56.73-0.247}
xcf_n fb_n fbg_n sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf*1000/2)-0.15} l={sqrt(cf*1000/2)-0.15}
xrf2_n fbg_n INN VSS sky130_fd_pr__res_high_po w=5.73 l={(rf/2-58.75)/56.73-0.247}
cbf_p fb_p VSS {0.03*cf*1p}
cbf_n fb_n VSS {0.03*cf*1p}
* output
xco_p drain_p OUTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(cout*1000/2)-0.15} l={sqrt(cout*1000/2)-0.15}
xco_n drain_n OUTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(cout*1000/2)-0.15} l={sqrt(cout*1000/2)-0.15}
cbo_p OUTP VSS {0.03*cout*1p}
cbo_n OUTN VSS {0.03*cout*1p}
xrin_p INP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrin_n INN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
xrout_p OUTP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.04
xrout_n OUTN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.04
cw_gn_p gn_p VSS 20f
cw_gn_n gn_n VSS 20f
cw_gp_p gp_p VSS 20f
cw_gp_n gp_n VSS 20f
cw_d_p drain_p VSS 40f
cw_d_n drain_n VSS 40f
.ends lnax
