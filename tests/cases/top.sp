Lane and source currents from ideal PWL sources
* Known answer: with static 100n:200n and data 350n:450n, lanes 108.75, 196, 56.1, 80 uA and shifts 8.75, 2, 10, 0 percent
* Sources average 50, 43, 61.5, 28 uA and their headroom 250, 180, 320, 150 mV over the data window
I1 0 n1 PWL(0 100u 300n 100u 400n 110u 500n 110u)
I2 0 n2 PWL(0 200u 250n 200u 260n 196u 500n 196u)
I3 0 n3 PWL(0 50u 140n 50u 150n 60u 160n 50u 250n 50u 260n 56.1u 500n 56.1u)
I4 0 n4 DC 80u
VM1 n1 0 0
VM2 n2 0 0
VM3 n3 0 0
VM4 n4 0 0

* sources, a ramp, a dip, a constant and a step inside the data window
IS1 0 m1 PWL(0 30u 300n 30u 350n 40u 450n 60u 500n 60u)
IS2 0 m2 PWL(0 45u 390n 45u 400n 25u 410n 45u 500n 45u)
IS3 0 m3 DC 61.5u
IS4 0 m4 PWL(0 20u 399n 20u 401n 36u 500n 36u)
VMS1 m1 0 0
VMS2 m2 0 0
VMS3 m3 0 0
VMS4 m4 0 0

* source outputs under VDD
VDD vdd 0 DC 1.2
VSRC1 src1 0 DC 0.95
VSRC2 src2 0 PWL(0 1.07 350n 1.07 450n 0.97 500n 0.97)
VSRC3 src3 0 PWL(0 0.5 300n 0.5 340n 0.88 500n 0.88)
VSRC4 src4 0 PWL(0 1.0 399n 1.0 401n 1.1 500n 1.1)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 500n 0 7n
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let s1 = i(vms1)
let s2 = i(vms2)
let s3 = i(vms3)
let s4 = i(vms4)
let h1 = v(vdd) - v(src1)
let h2 = v(vdd) - v(src2)
let h3 = v(vdd) - v(src3)
let h4 = v(vdd) - v(src4)
wrdata top_tran.txt i1 i2 i3 i4 s1 s2 s3 s4 h1 h2 h3 h4
.endc
.end
