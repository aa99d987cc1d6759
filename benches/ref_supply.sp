Jolmir reference alone over supply
.include ../cells/jolmir_bias.spice

* reference and start-up, enable tied high
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD ENB ENR PB NB IM IP jolmir_bias

* master input load, one MM1 unit
VIM IM IMD 0
XLOAD IMD IMD 0 0 sg13_lv_nmos w=10u l=2u ng=2

* PMOS master input load, one MPM1 unit
XLOADP IP IP VDD VDD sg13_lv_pmos w=60u l=2u ng=6

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep the specified supply range
dc VDD 1.08 1.32 0.01
let im = i(VIM)
wrdata supply_dc.txt im
.endc
.end
