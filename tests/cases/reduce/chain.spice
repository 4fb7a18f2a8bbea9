* chain -- device terminal fed through series and parallel segments
.subckt chain a y
X1 y a t sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 a n1 10
R2 n1 n2 20
R3 n2 t 30
R4 n2 t 60
Cc t 0 1e-15
.ends chain
