* Jolmir PMOS sourcing bank
.subckt jolmir_bank VDD VSS ENR NB IP SRC1 SRC2 SRC3 SRC4

* master and sources
XPMASTER VDD VSS ENR NB IP VGP jolmir_pmaster
XSOURCE1 VDD VSS ENR NB VGP SRC1 jolmir_source
XSOURCE2 VDD VSS ENR NB VGP SRC2 jolmir_source
XSOURCE3 VDD VSS ENR NB VGP SRC3 jolmir_source
XSOURCE4 VDD VSS ENR NB VGP SRC4 jolmir_source

* gate line decoupling to VDD
* A source pulled up to VDD swings XP by 0.25 V and dumps MOP's gate charge on VGP. 48 pF holds
* the other sources within 4 % (collapse bench), and the master's start-up boost slews it.
XCD1 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD2 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD3 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD4 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD5 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD6 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD7 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD8 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD9 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD10 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD11 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD12 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD13 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD14 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD15 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
XCD16 VGP VDD cap_cmim w=45u l=45u ; 3 pF unit
.ends jolmir_bank
