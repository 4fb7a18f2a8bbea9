* ring -- bfd_ring frequency at trim codes 0 and 63

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
.param codebit = 0
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Ven    enable  0 pwl(0 0 1n 0 1.1n {vdd})
Vc0    code[0] 0 {codebit*vdd}
Vc1    code[1] 0 {codebit*vdd}
Vc2    code[2] 0 {codebit*vdd}
Vc3    code[3] 0 {codebit*vdd}
Vc4    code[4] 0 {codebit*vdd}
Vc5    code[5] 0 {codebit*vdd}

Xdut enable code[0] code[1] code[2] code[3] code[4] code[5] out vdd vss bfd_ring
Cout out 0 10f

* ---------------------------------------------------------------------------
* Two transients, all code bits low and then all high
* ---------------------------------------------------------------------------
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 50p 45n 0 50p
wrdata ring_code0.txt v(out) i(Vdd)
alterparam codebit = 1
reset
tran 50p 45n 0 50p
wrdata ring_code63.txt v(out) i(Vdd)
.endc
.end
