* Flat jolmir_bias with renumbered devices, written by tests/cases/flatten_level.py for the loop probe tests
.subckt jolmir_bias VDD VSS EN ENB ENR PB NB IM IP
X1 ENR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 xref_nr xref_ns VSS rppd w=1u l=13.35u b=0
X3 xstart_s xstart_sn xstart_sx VDD sg13_lv_pmos w=0.5u l=0.13u
X4 IP ENR xref_ips VSS sg13_lv_nmos w=2u l=0.13u
X5 xref_ips xref_vc xref_dp VSS sg13_lv_nmos w=20u l=1u ng=2
X6 xref_pc xref_pc xref_pt VDD sg13_lv_pmos w=20u l=0.5u ng=2
X7 xref_pt xref_pc VDD VDD sg13_lv_pmos w=3u l=2u
X8 PB xref_ng xref_n2 VSS sg13_lv_nmos w=20u l=1u ng=2
X9 xref_nbd NB VSS VSS sg13_lv_nmos w=96u l=2u ng=8
X10 NB NB VSS VSS sg13_lv_nmos w=120u l=2u ng=8
X11 xref_ng PB VDD VDD sg13_lv_pmos w=1u l=2u
X12 xref_pc xref_ng xref_nbd VSS sg13_lv_nmos w=3u l=2u
X13 xref_ng xref_n2 VSS VSS sg13_lv_nmos w=1u l=2u
X14 xstart_sb ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X15 xstart_s ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X16 xref_n2 NB xref_nr VSS sg13_lv_nmos w=480u l=2u ng=32
X17 PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2
X18 xstart_sx ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X19 xstart_s xstart_sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X20 xstart_sb ENB VDD VDD sg13_lv_pmos w=0.15u l=60u
X21 ENB EN xref_ens VSS sg13_lv_nmos w=0.15u l=0.13u
X22 xref_vc xref_dp VSS VSS sg13_lv_nmos w=8u l=2u
X23 ENB EN VDD VDD sg13_lv_pmos w=0.15u l=1u
X24 xref_vc PB VDD VDD sg13_lv_pmos w=1u l=2u
X25 xref_ens EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X26 xstart_sn VDD VSS VSS sg13_lv_nmos w=0.15u l=120u
X27 xref_p1 PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2
X28 PB xstart_sb VSS VSS sg13_lv_nmos w=0.5u l=1u
X29 xref_dp NB VSS VSS sg13_lv_nmos w=120u l=2u ng=8
X30 xstart_sn PB VDD VDD sg13_lv_pmos w=10u l=2u
X31 xref_ng ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X32 PB xstart_s VSS VSS sg13_lv_nmos w=0.5u l=1u
X33 VDD xstart_s NB VSS sg13_lv_nmos w=0.5u l=1u
X34 VDD xstart_sb NB VSS sg13_lv_nmos w=0.5u l=1u
X35 xref_ns ENR VSS VSS sg13_lv_nmos w=160u l=0.13u ng=8
X36 ENR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X37 IM xref_pc xref_o1 VDD sg13_lv_pmos w=40u l=0.5u ng=4
X38 NB xref_pc xref_p1 VDD sg13_lv_pmos w=20u l=0.5u ng=2
X39 xstart_sb NB VSS VSS sg13_lv_nmos w=15u l=2u
X40 xref_o1 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=4
X41 NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X42 PB ENR VDD VDD sg13_lv_pmos w=1u l=0.5u
.ends
