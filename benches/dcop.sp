Jolmir operating point bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice

* supply, with the macro's own pin on an ammeter
VDD SUPPLY 0 DC {vdd}
VPIN SUPPLY VDD 0

* enable driver
VENABLE DRIVE 0 DC {vdd}
RENABLE DRIVE EN 1k
XDUT VDD 0 EN OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* outputs on their own ammeters
VLANE LANE 0 0.6
VO1 LANE OUT1 0
VO2 LANE OUT2 0
VO3 LANE OUT3 0
VO4 LANE OUT4 0

* sources on their own ammeters at 0.6 V of headroom
VHEAD SUPPLY HEAD 0.6
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* solve with EN high
echo "dcop: enable high"
op
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
let s1 = i(VS1)
let s2 = i(VS2)
let s3 = i(VS3)
let s4 = i(VS4)
wrdata dcop_high.txt i1 i2 i3 i4 s1 s2 s3 s4

* solve with EN low
echo "dcop: enable low"
alter VENABLE dc=0
op
let ipin = i(VPIN)
wrdata dcop_low.txt ipin

* ramp the supply with EN and the output sources following it
* The ramps are added with alter only here, because the transient fallback of an op follows a PWL
* rather than the DC value and returns the macro unpowered. The op of the transient takes the PWL's
* value at time zero, so every source starts from 0 V and that op is the trivial one.
echo "dcop: supply ramp"
let top = @VDD[dc]
alter @VDD[pwl] = [ 0 0 1u $&top ]
alter @VENABLE[pwl] = [ 0 0 1u $&top ]
alter @VLANE[pwl] = [ 0 0 1u 0.6 ]
alter @VHEAD[pwl] = [ 0 0 1u 0.6 ]
* From reltol 1e-4 to 1e-6 the figure moved by under 1e-4 % at tt and fast_hot in a tolerance run
option method=gear reltol=1e-5
save i(VO1) i(VO2) i(VO3) i(VO4) i(VS1) i(VS2) i(VS3) i(VS4)
tran 10n 6u
let i1 = i(VO1)
let i2 = i(VO2)
let i3 = i(VO3)
let i4 = i(VO4)
let s1 = i(VS1)
let s2 = i(VS2)
let s3 = i(VS3)
let s4 = i(VS4)
wrdata dcop_ramp.txt i1 i2 i3 i4 s1 s2 s3 s4
echo "dcop: done"
.endc
.end
