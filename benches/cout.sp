Jolmir output admittance of lane 1 and source 1
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* sinks at 0.6 V and sources at 0.6 V of headroom; lane 1 and source 1 carry the
* signal, with the plus node on the output so that -i is the current into the pin
VSINK SINK 0 0.6
VO1 OUT1 SINK 0 ac 1
VO2 SINK OUT2 0
VO3 SINK OUT3 0
VO4 SINK OUT4 0
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* admittance into OUT1, 10 points a decade from 1 MHz to 10 GHz
ac dec 10 1meg 10g
let yre = real(-i(VO1))
let yim = imag(-i(VO1))
wrdata cout_lane.txt yre yim

* admittance into SRC1, the same way
alter VO1 acmag = 0
alter VS1 acmag = 1
ac dec 10 1meg 10g
let yre = real(-i(VS1))
let yim = imag(-i(VS1))
wrdata cout_source.txt yre yim
.endc
.end
