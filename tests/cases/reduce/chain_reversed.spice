* chain_reversed -- the chain with its pieces listed in the other order
.subckt chain a y
X1 y a t sky130_fd_pr__nfet_01v8 w=1 l=0.15
R4 t n2 60
R3 t n2 30
R2 n2 n1 20
R1 n1 a 10
Cc t 0 1e-15
.ends chain
