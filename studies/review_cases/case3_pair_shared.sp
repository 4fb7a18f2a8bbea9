* case3_pair_shared -- bfd_ring A and B on one supply through 5 ohm and 1 nH

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bfd_ring.spice
.temp 27
.options reltol=1e-4 rshunt=1e12

* ---------------------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------------------
.param supply = 1.8
.param codea  = 0
.param codeb  = 9
.param rsup   = 5
.param lsup   = 1n
.param cdec   = 5p

* ---------------------------------------------------------------------------
* Supply network
* ---------------------------------------------------------------------------
* The source, series resistance and inductance stand for the shared supply
* grid, bond wire and package. The ground is kept ideal, so this probe
* couples the rings through the VDD rail only and has no substrate path.
Vsup   src     0 {supply}
Rsup   src     mid {rsup}
Lsup   mid     vblk {lsup}
Cdec   vblk    0 {cdec}

* ---------------------------------------------------------------------------
* Enable and code bits
* ---------------------------------------------------------------------------
Ven    enable  0 pwl(0 0 1n 0 1.1n {supply})
Va0    a[0]    0 {supply*(floor(codea/1)  - 2*floor(codea/2))}
Va1    a[1]    0 {supply*(floor(codea/2)  - 2*floor(codea/4))}
Va2    a[2]    0 {supply*(floor(codea/4)  - 2*floor(codea/8))}
Va3    a[3]    0 {supply*(floor(codea/8)  - 2*floor(codea/16))}
Va4    a[4]    0 {supply*(floor(codea/16) - 2*floor(codea/32))}
Va5    a[5]    0 {supply*(floor(codea/32) - 2*floor(codea/64))}
Vb0    b[0]    0 {supply*(floor(codeb/1)  - 2*floor(codeb/2))}
Vb1    b[1]    0 {supply*(floor(codeb/2)  - 2*floor(codeb/4))}
Vb2    b[2]    0 {supply*(floor(codeb/4)  - 2*floor(codeb/8))}
Vb3    b[3]    0 {supply*(floor(codeb/8)  - 2*floor(codeb/16))}
Vb4    b[4]    0 {supply*(floor(codeb/16) - 2*floor(codeb/32))}
Vb5    b[5]    0 {supply*(floor(codeb/32) - 2*floor(codeb/64))}

* ---------------------------------------------------------------------------
* Rings
* ---------------------------------------------------------------------------
Xa     enable a[0] a[1] a[2] a[3] a[4] a[5] outa vblk 0 bfd_ring
Xb     enable b[0] b[1] b[2] b[3] b[4] b[5] outb vblk 0 bfd_ring
Couta  outa 0 10f
Coutb  outb 0 10f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
tran 25p 1500n 0 25p
wrdata pair.txt v(outa) v(outb) v(vblk)
.endc
.end
