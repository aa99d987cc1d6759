* Jolmir constant-gm reference
.subckt jolmir_ref VDD VSS EN ENB ENR PB NB IM IP

* enable input
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.15u l=1u ; narrow and long, under 40 nA of crossbar with EN at 0.8 VDD, ff hot
XMNE1 ENB EN ENS VSS sg13_lv_nmos w=0.15u l=0.13u ; shortest channel for the highest threshold, the stack leaks under 0.1 uA with EN at 0.2 VDD, ff hot
XMNE2 ENS EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; stacked with MNE1, cuts its leakage threefold

* regenerated enable
XMPR ENR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ; logic size, ENB is full rail, so no crossbar
XMNR ENR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; logic size, ENB is full rail, so no crossbar

* core PMOS mirror
XMP1 P1 PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 ; two PB units, 12.5 uA
XMPC1 NB PC P1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; wide and short for a low VSG, keeps MP1 saturated at 1.08 V
XMP2 PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 ; diode of two PB units, 12.5 uA

* core NMOS pair
XMN1 NB NB VSS VSS sg13_lv_nmos w=120u l=2u ng=10 ; 0.2 uA per square, inversion coefficient near 0.3, in the 12 um fingers of the drawn common centroid
XMN2 N2 NB NR VSS sg13_lv_nmos w=480u l=2u ng=40 ; K = 4, four times MN1 with the same fingers
XMNC2 PB NG N2 VSS sg13_lv_nmos w=20u l=1u ng=2 ; small gate load keeps the regulation loop fast
XR1A NR NR1 VSS rppd w=1u l=6.54u b=0 ; half of R1, about 3.5 kOhm in all, sets IM to 25 uA at tt
XR1B NR1 NS VSS rppd w=1u l=6.54u b=0 ; each half is shorter than 6.675 um by the contact heads that the split adds
XMNSW NS ENR VSS VSS sg13_lv_nmos w=160u l=0.13u ng=8 ; on-resistance under 0.5 % of R1, blocks K-side leakage when off

* cascode regulation
* The amplifier takes its bias from PB, so it has none while the core is off. At 0.6 uA, and again
* at 2.4 uA with the bias and the bank drawn, NG stayed low under gmin stepping and held MNC2 off,
* and the operating point failed at slow_cold.
XMPA NG PB VDD VDD sg13_lv_pmos w=8u l=2u ng=8 ; eight tenths of a PB unit, 4.8 uA, lifts NG before the core conducts
XMNA NG N2 VSS VSS sg13_lv_nmos w=8u l=2u ng=8 ; eight of the 1 um fingers that hold MN2 drain at 0.2 to 0.45 V
XCNG NG VSS cap_cmim w=12u l=12u ; 0.2 pF, keeps the loop's unity gain near 20 MHz with the larger amplifier

* cascode bias
XMPT PT PC VDD VDD sg13_lv_pmos w=3u l=2u ; triode, its drop sets the PB units drain at about 1.5 Vov
XMPB PC PC PT VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; copy of MPC1, cancels the cascode VSG
XMNBC PC NG NBD VSS sg13_lv_nmos w=3u l=2u ; narrow, keeps MNB drain low and supply-free at 1.08 V
XMNB NBD NB VSS VSS sg13_lv_nmos w=96u l=2u ng=8 ; eight of MN1's ten fingers, about 9 uA bias

* PB decoupling to VDD
* The drawn bias and bank put enough capacitance on NB and PB that every lane moved by 11.4 uA and
* every source by 11.0 uA per volt of VDD at 1 MHz at fast_hot. 9 pF from PB to VDD holds PB to the
* supply there.
XCPB1 PB VDD cap_cmim w=45u l=45u ; 3 pF unit
XCPB2 PB VDD cap_cmim w=45u l=45u ; 3 pF unit
XCPB3 PB VDD cap_cmim w=45u l=45u ; 3 pF unit

* output branch
XMPO O1 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=4 ; four PB units, 25 uA
XMPCO IM PC O1 VDD sg13_lv_pmos w=40u l=0.5u ng=4 ; twice MPC1 for the same density

* IP branch for the PMOS bank
XMNP DP NB VSS VSS sg13_lv_nmos w=120u l=2u ng=10 ; copy of MN1, 12.5 uA
XMNPC IPS VC DP VSS sg13_lv_nmos w=20u l=1u ng=2 ; cascode, its gate driven by MNAP
XMNPS IP ENR IPS VSS sg13_lv_nmos w=2u l=0.13u ; drain switch, shortest channel, cuts the leakage of the long devices while disabled without moving IP

* IP cascode regulation
* The NMOS output conductance is poor, so DP must sit at MN1's drain voltage for IP to copy MN1.
* MNAP runs near MN1's current density, so the loop holds DP near VGS(MN1), which is NB.
XMPAP VC PB VDD VDD sg13_lv_pmos w=1u l=2u ; tenth of a PB unit, 0.6 uA, as MPA
XMNAP VC DP VSS VSS sg13_lv_nmos w=6u l=2u ; holds DP near NB, sized for the least supply change of IP at fast_hot with MN1's 12 um fingers, small gate load keeps the loop fast

* enable clamps
XMPCL PB ENR VDD VDD sg13_lv_pmos w=1u l=0.5u ; small, only holds PB at VDD, gated at full rail so that it is off with EN below VDD
XMNCL NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; small, little leakage from NB when on
XMNCG NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; small, little leakage from NG when on
.ends
