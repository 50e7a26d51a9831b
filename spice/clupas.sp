.subckt clupas RFINP RFINN RFOUTP RFOUTN B2 B1 B0 IREF VDD VSS

* BIAS
xbias IREF VDD VSS nb vcas bias

* FRONT END
* The input coil tunes out the LNA's input capacitance. It sits here, not in the LNA cell,
* because the coils are lumped models outside every drawn cell.
xcoil RFINP RFINN input_coil
xlna RFINP RFINN lna_p lna_n VDD VSS nb vcas lna
xlat180 lna_p lna_n mid_p mid_n B2 VDD VSS lat180
xisamp mid_p mid_n isa_p isa_n VDD VSS nb isamp

* 90/45 PAIR
* Each link is a pi coil in each line, outside the IP like the lattices' coils, and its
* inductance includes the leads between the blocks.
xlink_in isa_p isa_n in90_p in90_n link_in
xlat90 in90_p in90_n pair_p pair_n B1 VDD VSS lat90
xlink_mid pair_p pair_n in45_p in45_n link_mid
xlat45 in45_p in45_n out45_p out45_n B0 VDD VSS lat45
xlink_out out45_p out45_n out_p out_n link_out

* OUTPUT COUPLING
* keeps a biased next stage off the lattice, whose switches need 0 V DC
xcout_p1 RFOUTP out_p sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; four 2.5 pF squares, 5 ohm at 3 GHz in all
xcout_p2 RFOUTP out_p sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_p3 RFOUTP out_p sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_p4 RFOUTP out_p sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_n1 RFOUTN out_n sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_n2 RFOUTN out_n sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_n3 RFOUTN out_n sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcout_n4 RFOUTN out_n sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cw_cout_p out_p VSS 300f ; bottom plates, 3 % of the MIMs
cw_cout_n out_n VSS 300f
.ends clupas
