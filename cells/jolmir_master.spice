* Jolmir cascode master mirror
.subckt jolmir_master VDD VSS ENB PB IM VGN

* cascode diode
XMM1 XM IM VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ; unit of MO, sets the 1 : 4 lane ratio
XMM2 IM GM XM VSS sg13_lv_nmos w=25u l=2u ng=5 ; quarter of MC, may run in triode because VGN sits only 40 mV above X at fast_hot

* replica of the sinks' regulating stage
XMLS VSS XM YM YM sg13_lv_pmos w=40u l=1u ng=8 ; exact copy of the sinks' MLS
XMA1 AM1 YM VSS VSS sg13_lv_nmos w=3u l=0.3u ; exact copy of the sinks' MA stack
XMA2 AM2 YM AM1 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA3 AM3 YM AM2 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA4 AM4 YM AM3 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA5 AM5 YM AM4 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA6 AM6 YM AM5 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA7 AM7 YM AM6 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA8 AM8 YM AM7 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA9 AM9 YM AM8 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA10 AM10 YM AM9 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA11 AM11 YM AM10 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA12 AM12 YM AM11 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA13 AM13 YM AM12 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA14 AM14 YM AM13 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA15 AM15 YM AM14 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMA16 GM YM AM15 VSS sg13_lv_nmos w=3u l=0.3u ; stack
XMPY YM PB VDD VDD sg13_lv_pmos w=10u l=2u ; one 6.25 uA unit
XMPG GM PB VDD VDD sg13_lv_pmos w=10u l=2u ; one 6.25 uA unit
XCC GM VSS cap_cmim w=26u l=26u ; same pole as the sinks

* gate line filter
XRF IM VGN VSS rppd w=0.5u l=20u ; about 10 kOhm, filters the master's noise with the gate line capacitance

* disable clamps
XMCG GM ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; holds MM2 off while disabled
XMCV VGN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; holds every MO off while disabled
.ends jolmir_master
