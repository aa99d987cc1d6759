* supply and enable
VDD VDD 0 {vdd}
XDUT VDD 0 VDD OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* lanes on their own supply, balanced inputs
VLANE VLANE 0 {vdd}
VINP INPS 0 {vdd-0.15}
VINN INNS 0 {vdd-0.15}
XLANES VLANE 0 INPS INNS OUT1 OUT2 OUT3 OUT4 jolmir_lanes

* common-mode amplifier tails on the sources, inputs near 0.1 V
VCMP CMPS 0 0.1
VCMN CMNS 0 0.1
XCMLOADS VDD 0 CMPS CMNS SRC1 SRC2 SRC3 SRC4 jolmir_cmloads
