* ring -- bfd_osc frequency of both rings at trim codes 0 and 63

* ---------------------------------------------------------------------------
* Supply through the source model, stimulus
* ---------------------------------------------------------------------------
.param codebit = 0
Vsup   supply  0       {vdd}
Rvdd   supply  vdd_in  2.5
Lvdd   vdd_in  vdd     0.5n
Rvss   vss     vss_in  2.5
Lvss   vss_in  0       0.5n

Ven    enable  0 pwl(0 0 1n 0 1.1n {vdd})
Vc0    code0   0 {codebit*vdd}
Vc1    code1   0 {codebit*vdd}
Vc2    code2   0 {codebit*vdd}
Vc3    code3   0 {codebit*vdd}
Vc4    code4   0 {codebit*vdd}
Vc5    code5   0 {codebit*vdd}

Xdut enable enable code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ osc_a osc_b vdd vss bfd_osc

* ---------------------------------------------------------------------------
* Two transients, all code bits low and then all high
* ---------------------------------------------------------------------------
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 50p 45n 0 50p
wrdata ring_code0.txt v(osc_a) v(osc_b) i(Vsup)
alterparam codebit = 1
reset
tran 50p 45n 0 50p
wrdata ring_code63.txt v(osc_a) v(osc_b) i(Vsup)
.endc
.end
