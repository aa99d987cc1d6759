Reference outputs and R1's drop from ideal PWL sources
* Known answer with --ramp 0:20e-6 --settled 19e-6:20e-6: iref reaches 90 % of its 22 uA end at 4.96 us,
* and the settled window averages iref to 21 uA, ip to 12.5 uA and r1 to 45 mV
IREF 0 nr PWL(0 0 1u 0 5u 20u 19u 20u 20u 22u)
IIP 0 np PWL(0 0 1u 0 3u 12u 19u 12u 20u 13u)
VR1 a 0 PWL(0 0 2u 40m 19u 40m 20u 50m)
VMR nr 0 0
VMP np 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 20u 0 50n
let iref = i(vmr)
let ip = i(vmp)
let r1 = v(a)
wrdata bias_tran.txt iref ip r1
.endc
.end
