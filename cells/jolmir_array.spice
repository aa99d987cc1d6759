* Jolmir master and sink array
.subckt jolmir_array VDD VSS ENB PB IM OUT1 OUT2 OUT3 OUT4

* master and sinks
XMASTER VDD VSS ENB PB IM VGN jolmir_master
XSINK1 VDD VSS ENB PB VGN OUT1 jolmir_sink
XSINK2 VDD VSS ENB PB VGN OUT2 jolmir_sink
XSINK3 VDD VSS ENB PB VGN OUT3 jolmir_sink
XSINK4 VDD VSS ENB PB VGN OUT4 jolmir_sink

* gate line decoupling
* The gate charge that a collapsing sink's MO dumps on VGN is shared with 24 pF here, so the
* other lanes move by under 2 % instead of 14 %. Much more slows the lanes' start-up at slow_cold.
XCD1 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD2 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD3 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD4 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD5 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD6 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD7 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
XCD8 VGN VSS cap_cmim w=45u l=45u ; 3 pF unit
.ends jolmir_array
