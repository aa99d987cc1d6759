Lane and source collapse from ideal PWL sources
* Known answer with --settled 1u:2u --collapse 2u --release 3u: victim_pct 10, 7.5 and 2.5, recover_us 0.5
* With --end 3.02u, victim_pct 10, 5 and 2.5 and recover_us 1000
* Sources with --settled 3.5u:4u --collapse 4u --release 4.3u: victim_pct 5, 6 and 3, recover_us 0.4
I1 0 n1 PWL(0 100u 2u 100u 2.01u 0 3u 0 3.01u 150u 3.51u 100u 5u 100u)
I2 0 n2 PWL(0 100u 2u 100u 2.05u 90u 2.2u 100u 3u 100u 3.05u 104u 3.2u 100u 5u 100u)
I3 0 n3 PWL(0 80u 2u 80u 2.05u 84u 2.2u 80u 3u 80u 3.05u 74u 3.2u 80u 5u 80u)
I4 0 n4 PWL(0 120u 2u 120u 2.05u 123u 2.2u 120u 5u 120u)
VM1 n1 0 0
VM2 n2 0 0
VM3 n3 0 0
VM4 n4 0 0

* sources, source 1 pulled to zero and released later than the lanes
IS1 0 m1 PWL(0 50u 4u 50u 4.01u 0 4.3u 0 4.31u 70u 4.71u 50u 5u 50u)
IS2 0 m2 PWL(0 40u 4u 40u 4.05u 38u 4.2u 40u 5u 40u)
IS3 0 m3 PWL(0 60u 4.3u 60u 4.35u 63.6u 4.5u 60u 5u 60u)
IS4 0 m4 PWL(0 30u 4u 30u 4.05u 29.1u 4.2u 30u 5u 30u)
VMS1 m1 0 0
VMS2 m2 0 0
VMS3 m3 0 0
VMS4 m4 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 5u 0 10n
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
wrdata collapse_tran.txt i1 i2 i3 i4
let i1 = i(vms1)
let i2 = i(vms2)
let i3 = i(vms3)
let i4 = i(vms4)
wrdata collapse_source.txt i1 i2 i3 i4
.endc
.end
