Supply current of an ideal PWL load and four sources
* Known answer: the VDD pin carries iq_ua = 55 over 1u:2u and off_ua = 0.4 over 3u:4u
* The sources average 8, 10, 20, 2 uA and 0.01, 0.1, 0.05, 0.02 uA in those windows, so the macro's own share is 15 and 0.22 uA
IM vdd 0 PWL(0 0 0.5u 15u 2u 15u 2.5u 0.04u 3.4u 0.04u 3.5u 1.84u 3.6u 0.04u 5u 0.04u)
VDD vdd 0 DC 1.2

* sources drawn through the VDD pin
IS1 a1 0 PWL(0 0 0.5u 8u 2u 8u 2.5u 0.01u 5u 0.01u)
IS2 a2 0 PWL(0 0 0.5u 5u 1u 5u 1.5u 15u 2u 5u 2.5u 0.1u 5u 0.1u)
IS3 a3 0 PWL(0 0 0.5u 20u 2u 20u 2.5u 0.05u 5u 0.05u)
IS4 a4 0 PWL(0 0 0.5u 2u 2u 2u 2.5u 0 3.4u 0 3.5u 0.2u 3.6u 0 5u 0)
VA1 vdd a1 0
VA2 vdd a2 0
VA3 vdd a3 0
VA4 vdd a4 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 5u 0 30n
let ivdd = -i(vdd)
let s1 = i(va1)
let s2 = i(va2)
let s3 = i(va3)
let s4 = i(va4)
wrdata iq_tran.txt ivdd s1 s2 s3 s4
.endc
.end
