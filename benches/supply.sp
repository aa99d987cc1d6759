Jolmir supply sweep bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* swept supply with enable tied high
VDD VDD 0 {vdd}
REN VDD EN 1k

* outputs on their own sources at 0.6 V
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

* sweep the specified supply range
dc VDD 1.08 1.32 0.01
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
let s1 = i(VS1)
let s2 = i(VS2)
let s3 = i(VS3)
let s4 = i(VS4)
wrdata supply_dc.txt i1 i2 i3 i4 s1 s2 s3 s4

* report X at both supply ends
let x_sink = 1000*v(xarray.xsink1.x)
let x_master = 1000*v(xarray.xmaster.xm)
let x_sink_low_mv = x_sink[0]
let x_sink_high_mv = x_sink[length(x_sink)-1]
let x_master_low_mv = x_master[0]
let x_master_high_mv = x_master[length(x_master)-1]
print x_sink_low_mv x_sink_high_mv x_master_low_mv x_master_high_mv
.endc
.end
