* NB is the gate of xdiode (nfet_01v8, w=25 l=0.5 nf=5) carrying IREF = 100 uA,
* so a mirror device of the same l and finger width carries 4 uA per um of width.
.subckt bias IREF VDD VSS NB VCAS

* REFERENCE DIODE
xdiode IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 ; 4 uA/um, low Vdsat in the tails
xrfilt IREF NB VSS sky130_fd_pr__res_high_po w=0.69 l=40 ; filter with the NB MIMs
xcnb1 NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnb2 NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE GATE
* VCAS drops a mirrored current across four of the LNA's load units in series, so it
* follows the LNA output over supply and resistor corner.
xsink vcas_sink NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 60 uA, VCAS about 0.6 V over the LNA output
xrcas1 VDD vcas_1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.8 ; LNA load unit
xrcas2 vcas_1 vcas_2 VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrcas3 vcas_2 vcas_3 VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrcas4 vcas_3 vcas_sink VSS sky130_fd_pr__res_high_po w=5.73 l=9.8
xrvfilt vcas_sink VCAS VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; filter with the VCAS MIMs
xccas1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
cw_iref IREF VSS 10f
cw_nb NB VSS 20f
cw_vcas VCAS VSS 20f
cw_vcas_sink vcas_sink VSS 5f
.ends bias
