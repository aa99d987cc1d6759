Jolmir source output bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* sinks held at 0.6 V
VSINK SINK 0 0.6
VO1 SINK OUT1 0
VO2 SINK OUT2 0
VO3 SINK OUT3 0
VO4 SINK OUT4 0

* sources on their own ammeters, headroom swept from VDD
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0 ac 1
VS2 SRC2 HEAD 0 ac 1
VS3 SRC3 HEAD 0 ac 1
VS4 SRC4 HEAD 0 ac 1

.include source_control.inc
.end
