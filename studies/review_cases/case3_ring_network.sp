* case3_ring_network -- one bfd_ring on its own 5 ohm, 1 nH, 5 pF supply

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bfd_ring.spice
.temp 27
.options reltol=1e-4 rshunt=1e12

* ---------------------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------------------
.param supply = 1.8
.param code   = 0
.param source = 1.8
.param rsup   = 5
.param lsup   = 1n
.param cdec   = 5p

* ---------------------------------------------------------------------------
* Supply network
* ---------------------------------------------------------------------------
Vsup   src     0 {source}
Rsup   src     mid {rsup}
Lsup   mid     vdd {lsup}
Cdec   vdd     0 {cdec}

* ---------------------------------------------------------------------------
* Enable and code bits
* ---------------------------------------------------------------------------
Ven    enable  0 pwl(0 0 1n 0 1.1n {supply})
Vc0    code[0] 0 {supply*(floor(code/1)  - 2*floor(code/2))}
Vc1    code[1] 0 {supply*(floor(code/2)  - 2*floor(code/4))}
Vc2    code[2] 0 {supply*(floor(code/4)  - 2*floor(code/8))}
Vc3    code[3] 0 {supply*(floor(code/8)  - 2*floor(code/16))}
Vc4    code[4] 0 {supply*(floor(code/16) - 2*floor(code/32))}
Vc5    code[5] 0 {supply*(floor(code/32) - 2*floor(code/64))}

Xring  enable code[0] code[1] code[2] code[3] code[4] code[5] out vdd 0 bfd_ring
Cout   out 0 10f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 25p 200n 0 25p
wrdata ring_alone.txt v(out) v(vdd)
.endc
.end
