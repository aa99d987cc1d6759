* Flat array with renumbered devices, typed for the loop probe tests
* MLS of sink 1 is split into two devices, sink 3 has its MLS on a continuation line,
* and an NMOS gate and a capacitor also sit on the sinks' X nets.
.subckt jolmir_array VDD VSS ENB PB IM OUT1 OUT2 OUT3 OUT4
X7 VSS xsink1_x xsink1_y xsink1_y sg13_lv_pmos w=20u l=1u ng=4
X3 xsink2_x VGN VSS VSS sg13_lv_nmos w=40u l=2u ng=8
X12 VSS xsink2_x xsink2_y xsink2_y sg13_lv_pmos w=40u l=1u ng=8
X1 VSS xsink1_x xsink1_y xsink1_y sg13_lv_pmos w=20u l=1u ng=4
X40 xsink2_a1 xsink2_x VSS VSS sg13_lv_nmos w=3u l=0.3u
X5 VSS
+ xsink3_x xsink3_y xsink3_y sg13_lv_pmos w=40u l=1u ng=8
X9 VSS xsink4_x xsink4_y xsink4_y sg13_lv_pmos w=40u l=1u ng=8
X2 VSS xmaster_xm xmaster_ym xmaster_ym sg13_lv_pmos w=40u l=1u ng=8
X8 xsink4_y PB VDD VDD sg13_lv_pmos w=10u l=2u
C1 xsink1_x VSS 12.5f
C2 xsink3_x xsink4_x 0.3f
.ends
