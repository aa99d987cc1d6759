Jolmir lane collapse bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice

* supply with enable tied high, on from the start, as in the top bench
VDD VDD 0 {vdd}
XDUT VDD 0 VDD OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* lane 1 tail collapses to 20 mV and returns, the others held at 0.6 V
VSTEP STEP 0 PWL(0 0.6 6u 0.6 6.01u 0.02 8u 0.02 8.01u 0.6)
RSTEP STEP TAIL1 50
VHOLD HOLD 0 0.6
VO1 TAIL1 OUT1 0
VO2 HOLD OUT2 0
VO3 HOLD OUT3 0
VO4 HOLD OUT4 0

* source 1 pulled to 20 mV under VDD and released, the others held at 0.6 V of headroom
VPULL VDD PULL PWL(0 0.6 10u 0.6 10.01u 0.02 12u 0.02 12.01u 0.6)
RPULL PULL PULLED 50
VHEAD VDD HEAD 0.6
VS1 SRC1 PULLED 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* lane and source currents through both collapses and releases
save i(VO1) i(VO2) i(VO3) i(VO4) i(VS1) i(VS2) i(VS3) i(VS4)
tran 1n 14u
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
wrdata collapse_tran.txt i1 i2 i3 i4
let i1 = i(VS1)
let i2 = i(VS2)
let i3 = i(VS3)
let i4 = i(VS4)
wrdata collapse_source.txt i1 i2 i3 i4
.endc
.end
