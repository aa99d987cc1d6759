Jolmir quiescent current bench
.include ../cells/jolmir_array.spice
.include ../cells/jolmir.spice
.include lane.inc

* supply ramp, enabled, then disabled
VDD VDD 0 PWL(0 0 1u {vdd})
VENABLE DRIVE 0 PWL(0 0 1u {vdd} 6u {vdd} 6.01u 0)
RENABLE DRIVE EN 1k
XDUT VDD 0 EN OUT1 OUT2 OUT3 OUT4 jolmir

* lanes on their own supply, static inputs
VLANE VLANE 0 {vdd}
VINP INPS 0 {vdd}
VINN INNS 0 {vdd-0.3}
XLANES VLANE 0 INPS INNS OUT1 OUT2 OUT3 OUT4 jolmir_lanes

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* current of the macro's own VDD pin
save i(VDD)
tran 10n 12u
let ivdd = -i(VDD)
wrdata iq_tran.txt ivdd
.endc
.end
