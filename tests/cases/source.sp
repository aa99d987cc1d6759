Source figures from four ideal current sources with shunt resistors
* Known answer: rout 1, 2, 4, 0.5 Mohm and source 50.6, 40.3, 60.15, 31.2 uA at 0.6 V of headroom
* The replica follows ik = 20u (1 - exp(-v/30m)), whose 1 % drop below h lies at -30m ln(0.01 + 0.99 exp(-h/30m)).
VDD vdd 0 1.2
VH vdd out DC 0.6 AC 1
VA1 o1 out 0
VA2 o2 out 0
VA3 o3 out 0
VA4 o4 out 0
R1 vdd o1 1meg
R2 vdd o2 2meg
R3 vdd o3 4meg
R4 vdd o4 500k
I1 vdd o1 50u
I2 vdd o2 40u
I3 vdd o3 60u
I4 vdd o4 30u
VSD sd 0 0
BK sd 0 I = 20u*(1-exp(-v(sd)/30m))
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 1 1 10
let i1 = mag(i(va1))
let i2 = mag(i(va2))
let i3 = mag(i(va3))
let i4 = mag(i(va4))
wrdata source_ac.txt i1 i2 i3 i4
dc VH 0.6 0.3 -0.01
let i1 = i(va1)
let i2 = i(va2)
let i3 = i(va3)
let i4 = i(va4)
wrdata source_dc_down.txt i1 i2 i3 i4
dc VH 0.6 1.05 0.01
let i1 = i(va1)
let i2 = i(va2)
let i3 = i(va3)
let i4 = i(va4)
wrdata source_dc_up.txt i1 i2 i3 i4
dc VSD 0 0.6 1m
let ik = -i(vsd)
let h1 = 0*ik + 0.25
let h2 = 0*ik + 0.2
let h3 = 0*ik + 0.3
let h4 = 0*ik + 0.15
wrdata source_knee.txt ik h1 h2 h3 h4
.endc
.end
