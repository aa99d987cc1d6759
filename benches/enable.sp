Jolmir enable level bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice

* supply, on from the start, as in the top bench
VDD VDD 0 {vdd}

* enable driver, full rail, then VIH, then VIL
VENABLE DRIVE 0 PWL(0 0 1u {vdd} 8u {vdd} 8.01u {0.8*vdd} 12u {0.8*vdd} 12.01u {0.2*vdd})
RENABLE DRIVE EN 1k
XDUT VDD 0 EN OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* outputs on their own sources
VO1 SWEEP OUT1 0
VO2 SWEEP OUT2 0
VO3 SWEEP OUT3 0
VO4 SWEEP OUT4 0
VSWEEP SWEEP 0 0.6

* sources on their own ammeters at 0.6 V of headroom
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* lane currents and the macro's own VDD pin
save i(VO1) i(VO2) i(VO3) i(VO4) i(VDD) i(VS1) i(VS2) i(VS3) i(VS4)
tran 10n 16u
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
let ivdd = -i(VDD)
let s1 = i(VS1)
let s2 = i(VS2)
let s3 = i(VS3)
let s4 = i(VS4)
wrdata enable_tran.txt i1 i2 i3 i4 ivdd s1 s2 s3 s4
.endc
.end
