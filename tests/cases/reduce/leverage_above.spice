* leverage_above -- a direct segment beside a 100 ohm path
.subckt pair a b
X1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rdirect a b 9899
Rpath1 a m 50
Rpath2 m b 50
.ends pair
