Jolmir drawn bank output bench
.include ../cells/jolmir_ref.spice
.include ../cells/jolmir_startup.spice
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_master.spice
.include ../cells/jolmir_sink.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_pmaster.spice
.include ../cells/jolmir_source.spice
.include ../cells/jolmir_bank.spice

* reference, start-up, array and bank at this level, so that the bank's inner nets keep their names
* The bias with a bare diode on IM in place of the array found no operating point at slow_cold (see the
* design notes, Operating point of the drawn cells), so the bank runs in the whole macro.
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
