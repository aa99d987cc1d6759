Coupling figures from resistors and a capacitor on the supply
* Known answer per volt of VDD: lane 1 is 1 uA with 1 pF beside it, so sqrt(1 + (2 pi f 1e-6)^2) uA;
* lanes 2 to 4 are 2, 0.5 and 4 uA, and source 1 is 10 uA at every frequency.
VDD VDD 0 1.2 ac 1
R1 VDD O1 1meg
C1 VDD O1 1p
R2 VDD O2 500k
R3 VDD O3 2meg
R4 VDD O4 250k
RS VDD S1 100k
VO1 O1 0 0
VO2 O2 0 0
VO3 O3 0 0
VO4 O4 0 0
VS1 S1 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 10 1k 1g
let i1 = mag(i(VO1))
let i2 = mag(i(VO2))
let i3 = mag(i(VO3))
let i4 = mag(i(VO4))
let s1 = mag(i(VS1))
wrdata coupling_ac.txt i1 i2 i3 i4 s1
.endc
.end
