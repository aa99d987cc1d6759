Jolmir output noise of lane 1 and source 1
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include macro.inc

* KLU gives wrong noise results, so this bench solves with Sparse
.option sparse

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* sinks at 0.6 V, sources at 0.6 V of headroom, each on its own ammeter
VSINK SINK 0 0.6
VO1 SINK OUT1 0
VO2 SINK OUT2 0
VO3 SINK OUT3 0
VO4 SINK OUT4 0
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0

* unity transresistances turn the output currents into noise outputs in V, read as A
HLANE NLANE 0 VO1 1
HSOURCE NSOURCE 0 VS1 1

* input reference of the noise analysis, connected to nothing else
VIN NIN 0 0 ac 1
RIN NIN 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* the output currents of the operating point
op
let lane = i(VO1)
let source = i(VS1)
wrdata noise_op.txt lane source

* spectra of lane 1 and of source 1, 10 points a decade from 1 kHz to 1 GHz
* (a noise run over a band makes a plot of spectra and then one of totals, so these are noise1 and noise3)
noise v(NLANE) VIN dec 10 1k 1g
setplot noise1
wrdata noise_lane.txt onoise_spectrum
noise v(NSOURCE) VIN dec 10 1k 1g
setplot noise3
wrdata noise_source.txt onoise_spectrum

* every generator's share at 1 MHz, from the noise summary of one point,
* whose run makes only the plot of spectra
set filetype=ascii
noise v(NLANE) VIN lin 1 1meg 1meg 1
write noise_lane_1m.raw
noise v(NSOURCE) VIN lin 1 1meg 1meg 1
write noise_source_1m.raw
.endc
.end
