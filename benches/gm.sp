Jolmir lane transconductance over temperature
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include ../cells/jolmir.spice
.include lane.inc

* supply and enable
VDD VDD 0 {vdd}
XDUT VDD 0 VDD OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4 jolmir

* lanes on their own supply, balanced inputs with a differential test signal
VLANE VLANE 0 {vdd}
VINP INPS 0 {vdd-0.15} ac 0.5
VINN INNS 0 {vdd-0.15} ac -0.5
XLANES VLANE 0 INPS INNS OUT1 OUT2 OUT3 OUT4 jolmir_lanes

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

* pair transconductance at both temperature ends and at room
option temp=-40
ac lin 1 1k 1k
let gm = mag(i(v.xlanes.xlane1.vsensen)-i(v.xlanes.xlane1.vsensep))
wrdata gm_cold.txt gm
option temp=27
ac lin 1 1k 1k
let gm = mag(i(v.xlanes.xlane1.vsensen)-i(v.xlanes.xlane1.vsensep))
wrdata gm_room.txt gm
option temp=105
ac lin 1 1k 1k
let gm = mag(i(v.xlanes.xlane1.vsensen)-i(v.xlanes.xlane1.vsensep))
wrdata gm_hot.txt gm
.endc
.end
