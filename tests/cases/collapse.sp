Lane collapse from ideal PWL sources
* Known answer with --settled 1u:2u --collapse 2u --release 3u: victim_pct 10, 7.5 and 2.5, recover_us 0.5
I1 0 n1 PWL(0 100u 2u 100u 2.01u 0 3u 0 3.01u 150u 3.51u 100u 5u 100u)
I2 0 n2 PWL(0 100u 2u 100u 2.05u 90u 2.2u 100u 3u 100u 3.05u 104u 3.2u 100u 5u 100u)
I3 0 n3 PWL(0 80u 2u 80u 2.05u 84u 2.2u 80u 3u 80u 3.05u 74u 3.2u 80u 5u 80u)
I4 0 n4 PWL(0 120u 2u 120u 2.05u 123u 2.2u 120u 5u 120u)
VM1 n1 0 0
VM2 n2 0 0
VM3 n3 0 0
VM4 n4 0 0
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
.endc
.end
