Sink output resistance across the swing from four square-law conductances
* Known answer: lane k draws a_k v^2, so its rout is 1/(2 a_k v), 1, 2, 4 and 0.5 MOhm at 0.5 V
* The test puts the output-resistance loop of benches/model.py in place of the marker line below.
VSWEEP SWEEP 0 0.6
VO1 SWEEP OUT1 0 ac 1
VO2 SWEEP OUT2 0 ac 1
VO3 SWEEP OUT3 0 ac 1
VO4 SWEEP OUT4 0 ac 1
B1 OUT1 0 I = 1u*v(OUT1)*v(OUT1)
B2 OUT2 0 I = 0.5u*v(OUT2)*v(OUT2)
B3 OUT3 0 I = 0.25u*v(OUT3)*v(OUT3)
B4 OUT4 0 I = 2u*v(OUT4)*v(OUT4)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* rout loop
.endc
.end
