Noise figures from resistors into the two ammeters
* Known answer: lane 1 is 1/10k + 1/20k + 1/40k of 1 V, 175 uA, whose noise is 4kT of that
* conductance, shared 4:2:1 among R1, R2 and R3. Source 1 is 1/5k + 1/50k of 1 V, 220 uA, whose
* noise is shared 10:1 between R5 and R4, listed here in the other order.
V1 VP 0 1
R1 VP NL 10k
R2 VP NL 20k
R3 VP NL 40k
VO1 NL 0 0
R4 VP NS 50k
R5 VP NS 5k
VS1 NS 0 0
HLANE NLANE 0 VO1 1
HSOURCE NSOURCE 0 VS1 1
VIN NIN 0 0 ac 1
RIN NIN 0 1k
.option sparse
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let lane = i(VO1)
let source = i(VS1)
wrdata noise_op.txt lane source
noise v(NLANE) VIN dec 10 1k 1g
setplot noise1
wrdata noise_lane.txt onoise_spectrum
noise v(NSOURCE) VIN dec 10 1k 1g
setplot noise3
wrdata noise_source.txt onoise_spectrum
set filetype=ascii
noise v(NLANE) VIN lin 1 1meg 1meg 1
write noise_lane_1m.raw
noise v(NSOURCE) VIN lin 1 1meg 1meg 1
write noise_source_1m.raw
.endc
.end
