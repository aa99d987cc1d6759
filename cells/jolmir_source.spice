* Jolmir regulated-cascode source
.subckt jolmir_source VDD VSS ENR NB VGP SRC

* output pair
XMOP XP VGP VDD VDD sg13_lv_pmos w=240u l=2u ng=24 ; four master units in 10 um fingers, wide enough that the knee stays 50 mV under VDD - XP at hot
XMCP SRC GP XP XP sg13_lv_pmos w=80u l=1u ng=8 ; own n-well at XP, wide, so that GP stays above the load's knee at 0.35 V of headroom

* regulating stage
* MLSN and the MAN stack form a pair whose offset is the threshold step between a long and the
* shortest NMOS channel. MAN's gates sit at ENR, which is VDD while enabled, so the loop holds
* VDD - XP at that step. It tracks over process and temperature because both sides are NMOS at one
* source voltage. ENR low cuts the path through MPD and MAN while disabled.
XMLSN VDD XP YP VSS sg13_lv_nmos w=10u l=2u ; long channel, low threshold, senses XP
XMAN1 DA ENR AN1 VSS sg13_lv_nmos w=8u l=0.13u ; sixteen shortest gates in series keep the high threshold with 17 um2 of gate for about 1 mV of offset
XMAN2 AN1 ENR AN2 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN3 AN2 ENR AN3 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN4 AN3 ENR AN4 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN5 AN4 ENR AN5 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN6 AN5 ENR AN6 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN7 AN6 ENR AN7 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN8 AN7 ENR AN8 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN9 AN8 ENR AN9 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN10 AN9 ENR AN10 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN11 AN10 ENR AN11 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN12 AN11 ENR AN12 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN13 AN12 ENR AN13 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN14 AN13 ENR AN14 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN15 AN14 ENR AN15 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN16 AN15 ENR YP VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMPD DA DA VDD VDD sg13_lv_pmos w=20u l=1u ng=2 ; low VSG keeps MAN out of triode
XMPO GP DA VDD VDD sg13_lv_pmos w=20u l=1u ng=2 ; copies MAN's current to GP
XMT YP NB NS VSS sg13_lv_nmos w=60u l=2u ng=4 ; tail, two NB units, 6.25 uA
XML GP NB NS VSS sg13_lv_nmos w=30u l=2u ng=2 ; load, one NB unit, 3.125 uA
XMSW NS ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 ; under 2 mV at 10 uA, shortest channel, because the long NB units leak at VGS = 0 when fast and hot

* compensation
XCC GP VDD cap_cmim w=26u l=26u ; 1 pF dominant pole, referred to VDD so that a supply ramp carries GP

* disable clamp
XMCL GP ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds MCP off while disabled
XMCX XP ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds XP at VDD while disabled, where it would float between two off devices
XMCD DA ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds DA at VDD while disabled, where MPD's diode would settle on leakage alone
.ends jolmir_source
