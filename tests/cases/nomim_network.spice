* two plate pairs of two and three units, with their extracted couplings
.subckt net a b c d vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=19.85 w=24.85
X1 a b sky130_fd_pr__cap_mim_m3_1 l=19.85 w=24.85
X2 c d sky130_fd_pr__cap_mim_m3_1 l=19.85 w=24.85
X3 d c sky130_fd_pr__cap_mim_m3_1 l=19.85 w=24.85
X4 c d sky130_fd_pr__cap_mim_m3_1 l=19.85 w=24.85
Cw1 b a 1.0e-13
Cw2 c d 2.0e-13
Cw3 a vss 5e-15
.ends net
