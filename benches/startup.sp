Jolmir start-up bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc
.include lane.inc
.include cmload.inc

* supply ramp, then enable low and high again
VDD VDD 0 PWL(0 0 1u {vdd})
VENABLE DRIVE 0 PWL(0 0 1u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd})
RENABLE DRIVE EN 1k

* lanes on their own supply, static inputs, ramped with the macro's supply
* Every source then starts at 0 V, so the operating point at time zero is the unpowered one.
VLANE VLANE 0 PWL(0 0 1u {vdd})
VINP INPS 0 PWL(0 0 1u {vdd})
VINN INNS 0 PWL(0 0 1u {vdd-0.3})
XLANES VLANE 0 INPS INNS TAIL1 TAIL2 TAIL3 TAIL4 jolmir_lanes
VS1 TAIL1 OUT1 0
VS2 TAIL2 OUT2 0
VS3 TAIL3 OUT3 0
VS4 TAIL4 OUT4 0

* common-mode amplifier tails on the sources, inputs near 0.1 V
VCMP CMPS 0 PWL(0 0 1u 0.1)
VCMN CMNS 0 PWL(0 0 1u 0.1)
XCMLOADS VDD 0 CMPS CMNS CTAIL1 CTAIL2 CTAIL3 CTAIL4 jolmir_cmloads
VC1 SRC1 CTAIL1 0
VC2 SRC2 CTAIL2 0
VC3 SRC3 CTAIL3 0
VC4 SRC4 CTAIL4 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear reltol=1e-4

* reference output current and lanes
save i(VS1) i(VS2) i(VS3) i(VS4) i(VC1) i(VC2) i(VC3) i(VC4) i(VIM) v(VDD)
tran 10n 16u
let iref = i(VIM)
let i1 = i(VS1)
let i2 = i(VS2)
let i3 = i(VS3)
let i4 = i(VS4)
let s1 = i(VC1)
let s2 = i(VC2)
let s3 = i(VC3)
let s4 = i(VC4)
wrdata startup_tran.txt iref i1 i2 i3 i4 s1 s2 s3 s4

* supply for the datasheet's plot
let vdd = v(VDD)
wrdata startup_vdd.txt vdd
.endc
.end
