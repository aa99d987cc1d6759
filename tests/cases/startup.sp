Reference, lane and source start-up from ideal PWL sources
* Known answer: iref t90 4.6 us after the ramp and 2.8 us after enable, lanes 4.6, 3.5, 1000, 3.33765 and 2.8, 0, 1000, 3.33765 us
* Lane overshoot 50, 40, 1000, 0 percent after the ramp and 25, 20, 1000, 0 percent after enable
* Sources reach 90 % in 2.8, 3.44, 1000, 1.09 us after the ramp and 1.818182, 1.7, 6.4, 0.29 us after enable
* Source overshoot 0, 25, 1000, 20 percent after the ramp and 10, 50, 0, 0 percent after enable
IREF 0 nr PWL(0 0 1u 0 5u 10u 10u 10u 10.1u 0 11u 0 13u 10u 20u 10u)
I1 0 n1 PWL(0 0 1u 0 5u 20u 6u 30u 7u 20u 10u 20u 10.1u 0 11u 0 13u 20u 14u 25u 15u 20u 20u 20u)
I2 0 n2 PWL(0 0 1u 0 2u 10u 3u 8u 4u 10u 6u 14u 8u 10u 12u 10u 12.5u 12u 13u 10u 20u 10u)
I3 0 n3 DC 0
I4 0 n4 PWL(0 0 1u 0 2u 6.32u 3u 8.65u 4u 9.5u 5u 9.82u 6u 9.93u 10u 9.93u 10.1u 0 11u 0
+ 12u 6.32u 13u 8.65u 14u 9.5u 15u 9.82u 16u 9.93u 20u 9.93u)
VMR nr 0 0
VM1 n1 0 0
VM2 n2 0 0
VM3 n3 0 0
VM4 n4 0 0

* sources, a ramp, a peak, one that starts only on enable and a fast step with a bump
IS1 0 m1 PWL(0 0 1u 0 3u 40u 10u 40u 10.1u 0 11u 0 12u 44u 13u 40u 20u 40u)
IS2 0 m2 PWL(0 0 2u 0 4u 30u 5u 24u 10u 24u 10.1u 0 10.5u 0 12.5u 36u 13u 24u 20u 24u)
IS3 0 m3 PWL(0 0 1u 0 1.5u 3u 10u 3u 10.1u 0 14u 0 16u 50u 17u 60u 20u 60u)
IS4 0 m4 PWL(0 0 1u 0 1.1u 10u 2u 12u 3u 10u 10u 10u 10.1u 0 10.2u 0 10.3u 10u 20u 10u)
VMS1 m1 0 0
VMS2 m2 0 0
VMS3 m3 0 0
VMS4 m4 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 20u 0 50n
let iref = i(vmr)
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let s1 = i(vms1)
let s2 = i(vms2)
let s3 = i(vms3)
let s4 = i(vms4)
wrdata startup_tran.txt iref i1 i2 i3 i4 s1 s2 s3 s4
.endc
.end
