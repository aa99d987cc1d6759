Jolmir supply coupling into the lanes and the sources
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* supply carries the signal, enable tied to it through its resistor
VDD VDD 0 {vdd} ac 1
REN VDD EN 1k

* sinks at 0.6 V and sources at 0.6 V of headroom, both held from ground as a
* lane's tail node and a common-mode amplifier's tail are
VSINK SINK 0 0.6
VO1 SINK OUT1 0
VO2 SINK OUT2 0
VO3 SINK OUT3 0
VO4 SINK OUT4 0
VHEAD HEAD 0 {vdd-0.6}
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* output current per volt of VDD, 10 points a decade from 1 kHz to 1 GHz
ac dec 10 1k 1g
let i1 = mag(i(VO1))
let i2 = mag(i(VO2))
let i3 = mag(i(VO3))
let i4 = mag(i(VO4))
let s1 = mag(i(VS1))
wrdata coupling_ac.txt i1 i2 i3 i4 s1
.endc
.end
