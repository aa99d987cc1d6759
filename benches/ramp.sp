Jolmir slow supply ramp bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* 1 ms supply ramp with enable tied high
VDD VDD 0 PWL(0 0 1m {vdd})
VEN EN VDD 0

* outputs on their own sources, ramped with the supply
* Every source starts at 0 V, so the operating point at time zero is the trivial one. With the
* outputs held while the supply was still at 0 V, only the transient op found it at slow_cold.
VO1 SWEEP OUT1 0
VO2 SWEEP OUT2 0
VO3 SWEEP OUT3 0
VO4 SWEEP OUT4 0
VSWEEP SWEEP 0 PWL(0 0 1m 0.6)

* sources on their own ammeters at 0.6 V of headroom, ramped with the supply
VHEAD VDD HEAD PWL(0 0 1m 0.6)
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* reference output current
save i(VIM)
tran 1u 1.02m
let iref = i(VIM)
wrdata ramp_tran.txt iref
.endc
.end
