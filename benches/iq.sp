Jolmir quiescent current bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice
.include lane.inc
.include cmload.inc

* supply ramp, enabled, then disabled
VDD VDD 0 PWL(0 0 1u {vdd})
VENABLE DRIVE 0 PWL(0 0 1u {vdd} 6u {vdd} 6.01u 0)
RENABLE DRIVE EN 1k
XDUT VDD 0 EN OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* lanes on their own supply, static inputs
VLANE VLANE 0 {vdd}
VINP INPS 0 {vdd}
VINN INNS 0 {vdd-0.3}
XLANES VLANE 0 INPS INNS OUT1 OUT2 OUT3 OUT4 jolmir_lanes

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
option method=gear reltol=1e-4

* current of the macro's own VDD pin
save i(VDD) i(VC1) i(VC2) i(VC3) i(VC4)
tran 10n 12u
let ivdd = -i(VDD)
let s1 = i(VC1)
let s2 = i(VC2)
let s3 = i(VC3)
let s4 = i(VC4)
wrdata iq_tran.txt ivdd s1 s2 s3 s4
.endc
.end
