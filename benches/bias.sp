Jolmir drawn reference start-up bench
.include ../cells/jolmir_bias.spice

* supply ramp with enable tied to it
VDD VDD 0 PWL(0 0 1u {vdd})
XBIAS VDD 0 VDD ENB ENR PB NB IMB IPB jolmir_bias

* master input, one MM1 unit, on an ammeter
VIM IMB IM 0
XLOAD IM IM 0 0 sg13_lv_nmos w=10u l=2u ng=2

* PMOS master input, one MPM1 unit, on an ammeter
VIP IP IPB 0
XLOADP IP IP VDD VDD sg13_lv_pmos w=60u l=2u ng=6

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* ramp, then settle with the supply steady
save i(VIM) i(VIP) v(xbias.xref.nr) v(xbias.xref.ns)
tran 10n 20u
let iref = i(VIM)
let ip = i(VIP)
let r1 = v(xbias.xref.nr) - v(xbias.xref.ns)
wrdata bias_tran.txt iref ip r1
.endc
.end
