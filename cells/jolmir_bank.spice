* Jolmir PMOS sourcing bank
.subckt jolmir_bank VDD VSS ENR NB IP SRC1 SRC2 SRC3 SRC4

* master and sources
XPMASTER VDD VSS ENR NB IP VGP jolmir_pmaster
XSOURCE1 VDD VSS ENR NB VGP SRC1 jolmir_source
XSOURCE2 VDD VSS ENR NB VGP SRC2 jolmir_source
XSOURCE3 VDD VSS ENR NB VGP SRC3 jolmir_source
XSOURCE4 VDD VSS ENR NB VGP SRC4 jolmir_source

* gate line decoupling to VDD
XCD1 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD2 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD3 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD4 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
.ends jolmir_bank
