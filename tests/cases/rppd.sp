Resistor noise figure from an ideal resistor
* Known answer: an ideal 12 kOhm resistor makes exactly 4kT/R at any temperature, so the ratio is 1

* bias through the resistor on its own ammeter
VB B 0 0.25 ac 1
VA B A 0
R1 A 0 12k
HOUT OUT 0 VA 1

* circuit temperature as a voltage, for 4kT
BT TEMP 0 V=temper

* KLU gives wrong noise results, so this bench solves with Sparse
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point: bias, current and temperature
op
let bias = v(B)
let current = i(VA)
let celsius = v(TEMP)
wrdata rppd_op.txt bias current celsius

* noise current density from 1 MHz to 1 GHz, above the resistor's 1/f corner
noise v(OUT) VB dec 10 1meg 1g
setplot noise1
wrdata rppd_noise.txt onoise_spectrum
.endc
.end
