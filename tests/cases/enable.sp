Enable levels of lanes and sources from ideal PWL sources
* Known answer: with EN at VDD over 1u:2u, VIH over 3u:4u and VIL over 5u:6u,
* lanes shift 0.5, 1, 0 and 3 percent, and the supply current at VIL is 0.5 uA
* Sources shift 2, 0.5, 0 and 4 percent at VIH
I1 0 n1 PWL(0 0 0.5u 100u 2.5u 100u 2.6u 100.5u 4.5u 100.5u 4.6u 0.1u 6u 0.1u)
I2 0 n2 PWL(0 0 0.5u 120u 2.5u 120u 2.6u 118.8u 4.5u 118.8u 4.6u 0 6u 0)
I3 0 n3 PWL(0 0 0.5u 80u 1.4u 80u 1.5u 84u 1.6u 76u 1.7u 80u 4.5u 80u 4.6u -0.2u 6u -0.2u)
I4 0 n4 PWL(0 0 0.5u 90u 2.5u 90u 2.6u 92.7u 4.5u 92.7u 4.6u 0 6u 0)
IDD 0 nd PWL(0 0 0.5u 300u 4.5u 300u 4.6u 0.3u 5.4u 0.3u 5.5u 2.3u 5.6u 0.3u 6u 0.3u)
VM1 n1 0 0
VM2 n2 0 0
VM3 n3 0 0
VM4 n4 0 0
VMD nd 0 0

* sources, one with a bump that averages out at full rail
IS1 0 m1 PWL(0 0 0.5u 50u 2.5u 50u 2.6u 51u 4.5u 51u 4.6u 0 6u 0)
IS2 0 m2 PWL(0 0 0.5u 40u 2.5u 40u 2.6u 39.8u 4.5u 39.8u 4.6u 0 6u 0)
IS3 0 m3 PWL(0 0 0.5u 60u 1.4u 60u 1.5u 63u 1.6u 57u 1.7u 60u 4.5u 60u 4.6u 0 6u 0)
IS4 0 m4 PWL(0 0 0.5u 30u 2.5u 30u 2.6u 28.8u 4.5u 28.8u 4.6u 0 6u 0)
VMS1 m1 0 0
VMS2 m2 0 0
VMS3 m3 0 0
VMS4 m4 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 6u 0 20n
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let ivdd = i(vmd)
let s1 = i(vms1)
let s2 = i(vms2)
let s3 = i(vms3)
let s4 = i(vms4)
wrdata enable_tran.txt i1 i2 i3 i4 ivdd s1 s2 s3 s4
.endc
.end
