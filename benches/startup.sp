* startup -- bfd_osc from a supply ramp to full swing of both rings

* ---------------------------------------------------------------------------
* Supply ramped through the source model, enables with it, codes low
* ---------------------------------------------------------------------------
Vsup   supply  0       pwl(0 0 10n {vdd})
Rvdd   supply  vdd_in  2.5
Lvdd   vdd_in  vdd     0.5n
Rvss   vss     vss_in  2.5
Lvss   vss_in  0       0.5n

Ven    enable  0       pwl(0 0 10n {vdd})
Vcode  code    0       0

Xdut enable enable code code code code code code code code code code code code
+ osc_a osc_b vdd vss bfd_osc

* ---------------------------------------------------------------------------
* One transient from the start of the ramp
* ---------------------------------------------------------------------------
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 50p 150n 0 50p
wrdata startup.txt v(osc_a) v(osc_b)
.endc
.end
