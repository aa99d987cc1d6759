Jolmir drawn bank output bench
.include ../cells/jolmir_ref.spice
.include ../cells/jolmir_startup.spice
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_pmaster.spice
.include ../cells/jolmir_source.spice
.include ../cells/jolmir_bank.spice

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* reference and start-up, with one MM1 unit for the master's input
XBIAS VDD 0 EN ENB ENR PB NB IM IP jolmir_bias
XLOAD IM IM 0 0 sg13_lv_nmos w=10u l=2u ng=2

* bank at this level, so that its inner nets keep their names
XBANK VDD 0 ENR NB IP SRC1 SRC2 SRC3 SRC4 jolmir_bank

* sources on their own ammeters, headroom swept from VDD
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0 ac 1
VS2 SRC2 HEAD 0 ac 1
VS3 SRC3 HEAD 0 ac 1
VS4 SRC4 HEAD 0 ac 1

.include source_control.inc
.end
