Output admittance figures from resistors and capacitors
* Known answer: OUT1 sees 10 kOhm and 80 fF, so 80 fF and 100 uS; SRC1 sees 1 MOhm and 45 fF,
* so 45 fF and 1 uS. The plus node of each driving source is on the output, as in the bench.
VSINK SINK 0 0.6
VO1 OUT1 SINK 0 ac 1
R1 OUT1 0 10k
C1 OUT1 0 80f
VHEAD HEAD 0 0.6
VS1 SRC1 HEAD 0
R2 SRC1 0 1meg
C2 SRC1 0 45f
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 10 1meg 10g
let yre = real(-i(VO1))
let yim = imag(-i(VO1))
wrdata cout_lane.txt yre yim
alter VO1 acmag = 0
alter VS1 acmag = 1
ac dec 10 1meg 10g
let yre = real(-i(VS1))
let yim = imag(-i(VS1))
wrdata cout_source.txt yre yim
.endc
.end
