Jolmir lanes with data
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice
.include lane.inc
.include cmload.inc
.include data/prbs7.inc

* supply and enable
* The supply is on from the start, so the run begins at the macro's own operating point. From
* 0 V the lanes held by their own supply gave an operating point that only the transient op found.
VDD VDD 0 {vdd}
XDUT VDD 0 VDD OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* lanes on their own supply
VLANE VLANE 0 {vdd}
BINP INPS 0 V={vdd-0.15}+0.15*v(data)
BINN INNS 0 V={vdd-0.15}-0.15*v(data)
XLANES VLANE 0 INPS INNS TAIL1 TAIL2 TAIL3 TAIL4 jolmir_lanes
VS1 TAIL1 OUT1 0
VS2 TAIL2 OUT2 0
VS3 TAIL3 OUT3 0
VS4 TAIL4 OUT4 0

* common-mode amplifier tails on the sources, inputs near 0.1 V
VCMP CMPS 0 0.1
VCMN CMNS 0 0.1
XCMLOADS VDD 0 CMPS CMNS CTAIL1 CTAIL2 CTAIL3 CTAIL4 jolmir_cmloads
VC1 SRC1 CTAIL1 0
VC2 SRC2 CTAIL2 0
VC3 SRC3 CTAIL3 0
VC4 SRC4 CTAIL4 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* Tighten reltol and trtol ten times over the other benches, because at reltol=1e-4 the charge
* error moved the mean lane current under data by 0.55 %.
option method=gear reltol=1e-5 trtol=0.7

* start-up, static data and two PRBS7 periods
save i(VS1) i(VS2) i(VS3) i(VS4) v(TAIL1) i(VC1) i(VC2) i(VC3) i(VC4) v(SRC1) v(SRC2) v(SRC3) v(SRC4) v(VDD)
tran 0.5n 6.06u
let i1 = i(VS1)
let i2 = i(VS2)
let i3 = i(VS3)
let i4 = i(VS4)
let s1 = i(VC1)
let s2 = i(VC2)
let s3 = i(VC3)
let s4 = i(VC4)
let h1 = v(VDD) - v(SRC1)
let h2 = v(VDD) - v(SRC2)
let h3 = v(VDD) - v(SRC3)
let h4 = v(VDD) - v(SRC4)

wrdata top_tran.txt i1 i2 i3 i4 s1 s2 s3 s4 h1 h2 h3 h4
meas tran tail_min_v min v(TAIL1) from=6.0u to=6.05u
meas tran tail_max_v max v(TAIL1) from=6.0u to=6.05u
.endc
.end
