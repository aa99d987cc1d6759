Supply sweep of four ideal lanes and four ideal sources with known slopes
* Known answer: change 0.23743, 2.76498, 3.94737 and 0 percent from 1.08 V to 1.32 V
* Sources change 0.920245, 0, 5.88235 and 25.8065 percent
VS vdd 0 DC 1.2
VM1 vdd n1 0
VM2 vdd n2 0
VM3 vdd n3 0
VM4 vdd n4 0
R1 n1 0 1meg
I1 n1 0 100u
I2 n2 0 100u
G2 n2 0 n2 0 -10u
R3 n3 0 100k
I3 n3 0 50u
I4 n4 0 200u

* sources
VMS1 vdd m1 0
VMS2 vdd m2 0
VMS3 vdd m3 0
VMS4 vdd m4 0
RS1 m1 0 500k
IS1 m1 0 50u
IS2 m2 0 40u
RS3 m3 0 50k
IS3 m3 0 60u
IS4 m4 0 45u
GS4 m4 0 m4 0 -20u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc VS 1.08 1.32 0.01
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let s1 = i(vms1)
let s2 = i(vms2)
let s3 = i(vms3)
let s4 = i(vms4)
wrdata supply_dc.txt i1 i2 i3 i4 s1 s2 s3 s4
.endc
.end
