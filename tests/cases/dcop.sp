Operating point bench's control sequence on controlled sources
* Known answer at 1.2 V with EN high: lanes 120, 100, 80 and 96 uA, sources 50, 40, 60 and 30 uA,
* all set by v(EN) or v(SLOW). With EN low only RLEAK draws 0.3 uA from the VDD pin.
* SLOW lags EN by 75k * 10p = 0.75 us, so lane 1 at 6 us lies
* 0.75 * (exp(1 / 0.75) - 1) * exp(-6 / 0.75) = 0.0703 % under its operating point.
.param vdd=1.2

* supply, with the macro's own pin on an ammeter
VDD SUPPLY 0 DC {vdd}
VPIN SUPPLY VDD 0

* enable driver
VENABLE DRIVE 0 DC {vdd}
RENABLE DRIVE EN 1k

* macro stand-in
ESLOW COPY 0 EN 0 1
RSLOW COPY SLOW 75k
CSLOW SLOW 0 10p
RLEAK VDD 0 4meg
G1 OUT1 0 SLOW 0 100u
G2 OUT2 0 EN 0 {100u/1.2}
G3 OUT3 0 EN 0 {80u/1.2}
G4 OUT4 0 EN 0 80u
GS1 VDD SRC1 EN 0 {50u/1.2}
GS2 VDD SRC2 EN 0 {40u/1.2}
GS3 VDD SRC3 EN 0 50u
GS4 VDD SRC4 EN 0 25u

* outputs on their own ammeters
VLANE LANE 0 0.6
VO1 LANE OUT1 0
VO2 LANE OUT2 0
VO3 LANE OUT3 0
VO4 LANE OUT4 0

* sources on their own ammeters at 0.6 V of headroom
VHEAD SUPPLY HEAD 0.6
VS1 SRC1 HEAD 0
VS2 SRC2 HEAD 0
VS3 SRC3 HEAD 0
VS4 SRC4 HEAD 0
.end
