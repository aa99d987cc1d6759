Jolmir sink output bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* outputs on their own sources
VSWEEP SWEEP 0 0.6
VO1 SWEEP OUT1 0 ac 1
VO2 SWEEP OUT2 0 ac 1
VO3 SWEEP OUT3 0 ac 1
VO4 SWEEP OUT4 0 ac 1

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

* operating point at 0.6 V
op
let x_master_mv = 1000*v(xarray.xmaster.xm)
let x_sink_mv = 1000*v(xarray.xsink1.x)
let vgn_mv = 1000*v(xarray.vgn)
let x_sink2_mv = 1000*v(xarray.xsink2.x)
let x_sink3_mv = 1000*v(xarray.xsink3.x)
let x_sink4_mv = 1000*v(xarray.xsink4.x)
print x_master_mv x_sink_mv x_sink2_mv x_sink3_mv x_sink4_mv vgn_mv

* output resistance at 1 Hz
ac lin 1 1 1
let i1 = mag(i(VO1))
let i2 = mag(i(VO2))
let i3 = mag(i(VO3))
let i4 = mag(i(VO4))
wrdata sink_ac.txt i1 i2 i3 i4

* flatness sweep
dc VSWEEP 0.3 1.05 0.01
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
wrdata sink_dc.txt i1 i2 i3 i4
.endc
.end
