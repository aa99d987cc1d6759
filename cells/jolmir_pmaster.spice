* Jolmir PMOS cascode master
.subckt jolmir_pmaster VDD VSS ENR NB IP VGP

* cascode diode
XMPM1 XPM IP VDD VDD sg13_lv_pmos w=60u l=2u ng=6 ; unit of MOP, sets the 1 : 4 source ratio
XMPM2 IP GPM XPM XPM sg13_lv_pmos w=20u l=1u ng=2 ; quarter of MCP in its own n-well

* replica of the sources' regulating stage
XMLSN VDD XPM YPM VSS sg13_lv_nmos w=10u l=2u ; exact copy of the sources' MLSN
XMAN1 DAM ENR AM1 VSS sg13_lv_nmos w=8u l=0.13u ; exact copy of the sources' MAN stack
XMAN2 AM1 ENR AM2 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN3 AM2 ENR AM3 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN4 AM3 ENR AM4 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN5 AM4 ENR AM5 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN6 AM5 ENR AM6 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN7 AM6 ENR AM7 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN8 AM7 ENR AM8 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN9 AM8 ENR AM9 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN10 AM9 ENR AM10 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN11 AM10 ENR AM11 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN12 AM11 ENR AM12 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN13 AM12 ENR AM13 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN14 AM13 ENR AM14 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN15 AM14 ENR AM15 VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMAN16 AM15 ENR YPM VSS sg13_lv_nmos w=8u l=0.13u ; stack
XMPD DAM DAM VDD VDD sg13_lv_pmos w=20u l=1u ng=2 ; exact copy
XMPO GPM DAM VDD VDD sg13_lv_pmos w=20u l=1u ng=2 ; exact copy
XMT YPM NB NS VSS sg13_lv_nmos w=60u l=2u ng=4 ; exact copy
XML GPM NB NS VSS sg13_lv_nmos w=30u l=2u ng=2 ; exact copy
XMSW NS ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 ; exact copy
XCC GPM VDD cap_cmim w=26u l=26u ; same pole as the sources

* gate line filter
XRF IP VGP VSS rppd w=0.5u l=2u ; about 1 kOhm, keeps VGP's decoupling out of the master's loop, small for VGP to settle within 0.1 % by 6 us at slow_cold

* start-up boost of VGP
* VGP starts at VDD, and IP alone would slew its 48 pF in about 3 us at slow_cold. MPB pulls it
* down until MPS, a copy of MOP at its gate, outruns the MNS stack, near three quarters of the final
* current at tt. Two NB units in series hardly follow BS, where a single long NMOS doubles its
* current over the supply range when fast and hot and leaves BS near mid-rail. A stack of four
* turned the boost off near 40 %, and the sources were then still 0.3 % short 6 us after the ramp.
XMPS BS VGP VDD VDD sg13_lv_pmos w=10u l=2u ; 24th of MOP, 2.1 uA when settled at tt
XMNS1 BS NB BS1 VSS sg13_lv_nmos w=30u l=2u ng=2 ; NB unit, stack of two, about 1.6 uA
XMNS2 BS1 NB NSB VSS sg13_lv_nmos w=30u l=2u ng=2 ; stack
XMSWB NSB ENR VSS VSS sg13_lv_nmos w=10u l=0.13u ; own switch, so that the replica's switch carries what each source's does
XMPB VSS BS VGP VDD sg13_lv_pmos w=2u l=1u ; tens of uA while BS is low, off once BS rises
XMCB BS ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds the boost off while disabled

* disable clamps
XMCG GPM ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds MPM2 off while disabled
XMCV VGP ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds every MOP off while disabled
XMCX XPM ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds XPM at VDD while disabled, where it would float between two off devices
XMCD DAM ENR VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds DAM at VDD while disabled, as in the sources
.ends jolmir_pmaster
