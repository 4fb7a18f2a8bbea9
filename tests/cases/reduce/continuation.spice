* continuation -- a device continued on a second line
.subckt broken a b
X1 a b b b sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
R1 a b 10
.ends broken
