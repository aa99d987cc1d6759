Jolmir lane collapse bench
.include ../cells/jolmir_array.spice
.include ../cells/jolmir.spice

* supply ramp with enable tied high
VDD VDD 0 PWL(0 0 1u {vdd})
XDUT VDD 0 VDD OUT1 OUT2 OUT3 OUT4 jolmir

* lane 1 tail collapses to 20 mV and returns, the others held at 0.6 V
VSTEP STEP 0 PWL(0 0.6 6u 0.6 6.01u 0.02 8u 0.02 8.01u 0.6)
RSTEP STEP TAIL1 50
VHOLD HOLD 0 0.6
VO1 TAIL1 OUT1 0
VO2 HOLD OUT2 0
VO3 HOLD OUT3 0
VO4 HOLD OUT4 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* lane currents through the collapse and the release
save i(VO1) i(VO2) i(VO3) i(VO4)
tran 1n 10u
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
wrdata collapse_tran.txt i1 i2 i3 i4
.endc
.end
