* Jolmir bias level
.subckt jolmir_bias VDD VSS EN ENB ENR PB NB IM IP

* reference and start-up
XREF VDD VSS EN ENB ENR PB NB IM IP jolmir_ref
XSTART VDD VSS ENB PB NB jolmir_startup
.ends jolmir_bias
