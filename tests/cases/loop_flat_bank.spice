* Flat jolmir_bank with renumbered devices, written by tests/cases/flatten_level.py for the loop probe tests
.subckt jolmir_bank VDD VSS ENR NB IP SRC1 SRC2 SRC3 SRC4
X1 VGP VDD cap_cmim w=45u l=45u
X2 xsource2_yp NB xsource2_ns VSS sg13_lv_nmos w=60u l=2u ng=4
X3 VGP VDD cap_cmim w=45u l=45u
X4 VGP VDD cap_cmim w=45u l=45u
X5 xsource2_an7 ENR xsource2_an8 VSS sg13_lv_nmos w=8u l=0.13u
X6 VGP VDD cap_cmim w=45u l=45u
X7 xpmaster_am4 ENR xpmaster_am5 VSS sg13_lv_nmos w=8u l=0.13u
X8 xpmaster_dam xpmaster_dam VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X9 xsource2_an15 ENR xsource2_yp VSS sg13_lv_nmos w=8u l=0.13u
X10 xpmaster_am13 ENR xpmaster_am14 VSS sg13_lv_nmos w=8u l=0.13u
X11 xsource2_an12 ENR xsource2_an13 VSS sg13_lv_nmos w=8u l=0.13u
X12 xsource4_an13 ENR xsource4_an14 VSS sg13_lv_nmos w=8u l=0.13u
X13 xsource3_yp NB xsource3_ns VSS sg13_lv_nmos w=60u l=2u ng=4
X14 xpmaster_am9 ENR xpmaster_am10 VSS sg13_lv_nmos w=8u l=0.13u
X15 xpmaster_xpm IP VDD VDD sg13_lv_pmos w=60u l=2u ng=6
X16 xsource1_an2 ENR xsource1_an3 VSS sg13_lv_nmos w=8u l=0.13u
X17 xpmaster_am3 ENR xpmaster_am4 VSS sg13_lv_nmos w=8u l=0.13u
X18 xsource1_yp NB xsource1_ns VSS sg13_lv_nmos w=60u l=2u ng=4
X19 xsource4_yp NB xsource4_ns VSS sg13_lv_nmos w=60u l=2u ng=4
X20 xsource3_an2 ENR xsource3_an3 VSS sg13_lv_nmos w=8u l=0.13u
X21 xsource1_an15 ENR xsource1_yp VSS sg13_lv_nmos w=8u l=0.13u
X22 xsource1_da ENR xsource1_an1 VSS sg13_lv_nmos w=8u l=0.13u
X23 VGP VDD cap_cmim w=45u l=45u
X24 VDD xsource1_xp xsource1_yp VSS sg13_lv_nmos w=10u l=2u
X25 xsource1_an13 ENR xsource1_an14 VSS sg13_lv_nmos w=8u l=0.13u
X26 xsource4_an1 ENR xsource4_an2 VSS sg13_lv_nmos w=8u l=0.13u
X27 xsource4_da ENR xsource4_an1 VSS sg13_lv_nmos w=8u l=0.13u
X28 xpmaster_bs3 NB xpmaster_nsb VSS sg13_lv_nmos w=30u l=2u ng=2
X29 VSS xpmaster_bs VGP VDD sg13_lv_pmos w=2u l=1u
X30 xsource2_gp ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X31 VGP VDD cap_cmim w=45u l=45u
X32 xsource1_an3 ENR xsource1_an4 VSS sg13_lv_nmos w=8u l=0.13u
X33 xsource1_an9 ENR xsource1_an10 VSS sg13_lv_nmos w=8u l=0.13u
X34 IP xpmaster_gpm xpmaster_xpm xpmaster_xpm sg13_lv_pmos w=20u l=1u ng=2
X35 xsource3_an10 ENR xsource3_an11 VSS sg13_lv_nmos w=8u l=0.13u
X36 xsource1_an8 ENR xsource1_an9 VSS sg13_lv_nmos w=8u l=0.13u
X37 xsource2_an1 ENR xsource2_an2 VSS sg13_lv_nmos w=8u l=0.13u
X38 xsource1_an10 ENR xsource1_an11 VSS sg13_lv_nmos w=8u l=0.13u
X39 xsource2_an6 ENR xsource2_an7 VSS sg13_lv_nmos w=8u l=0.13u
X40 VGP ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X41 xsource1_gp VDD cap_cmim w=26u l=26u
X42 xsource4_an9 ENR xsource4_an10 VSS sg13_lv_nmos w=8u l=0.13u
X43 xsource4_an3 ENR xsource4_an4 VSS sg13_lv_nmos w=8u l=0.13u
X44 xsource4_gp ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X45 xsource1_gp NB xsource1_ns VSS sg13_lv_nmos w=30u l=2u ng=2
X46 xsource4_an10 ENR xsource4_an11 VSS sg13_lv_nmos w=8u l=0.13u
X47 VDD xsource3_xp xsource3_yp VSS sg13_lv_nmos w=10u l=2u
X48 xsource2_ns ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
X49 VGP VDD cap_cmim w=45u l=45u
X50 SRC4 xsource4_gp xsource4_xp xsource4_xp sg13_lv_pmos w=80u l=1u ng=8
X51 VGP VDD cap_cmim w=45u l=45u
X52 VGP VDD cap_cmim w=45u l=45u
X53 xsource4_an12 ENR xsource4_an13 VSS sg13_lv_nmos w=8u l=0.13u
X54 xpmaster_gpm xpmaster_dam VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X55 xsource1_xp VGP VDD VDD sg13_lv_pmos w=240u l=2u ng=24
X56 xsource4_ns ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
X57 xpmaster_ns ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
X58 xpmaster_gpm VDD cap_cmim w=26u l=26u
X59 xsource2_an11 ENR xsource2_an12 VSS sg13_lv_nmos w=8u l=0.13u
X60 xsource3_an14 ENR xsource3_an15 VSS sg13_lv_nmos w=8u l=0.13u
X61 xsource4_da xsource4_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X62 xsource4_an2 ENR xsource4_an3 VSS sg13_lv_nmos w=8u l=0.13u
X63 xsource3_an9 ENR xsource3_an10 VSS sg13_lv_nmos w=8u l=0.13u
X64 xpmaster_am1 ENR xpmaster_am2 VSS sg13_lv_nmos w=8u l=0.13u
X65 VGP VDD cap_cmim w=45u l=45u
X66 xsource1_an4 ENR xsource1_an5 VSS sg13_lv_nmos w=8u l=0.13u
X67 xsource3_gp ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X68 xsource4_an15 ENR xsource4_yp VSS sg13_lv_nmos w=8u l=0.13u
X69 xsource1_an7 ENR xsource1_an8 VSS sg13_lv_nmos w=8u l=0.13u
X70 xsource2_an8 ENR xsource2_an9 VSS sg13_lv_nmos w=8u l=0.13u
X71 xsource4_an6 ENR xsource4_an7 VSS sg13_lv_nmos w=8u l=0.13u
X72 xsource3_an3 ENR xsource3_an4 VSS sg13_lv_nmos w=8u l=0.13u
X73 VDD xsource2_xp xsource2_yp VSS sg13_lv_nmos w=10u l=2u
X74 xsource3_an13 ENR xsource3_an14 VSS sg13_lv_nmos w=8u l=0.13u
X75 xsource3_da xsource3_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X76 xsource3_gp xsource3_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X77 xsource2_an5 ENR xsource2_an6 VSS sg13_lv_nmos w=8u l=0.13u
X78 xsource4_an11 ENR xsource4_an12 VSS sg13_lv_nmos w=8u l=0.13u
X79 xsource4_gp VDD cap_cmim w=26u l=26u
X80 xsource2_an2 ENR xsource2_an3 VSS sg13_lv_nmos w=8u l=0.13u
X81 VGP VDD cap_cmim w=45u l=45u
X82 xsource2_xp VGP VDD VDD sg13_lv_pmos w=240u l=2u ng=24
X83 xsource2_an13 ENR xsource2_an14 VSS sg13_lv_nmos w=8u l=0.13u
X84 xpmaster_ypm NB xpmaster_ns VSS sg13_lv_nmos w=60u l=2u ng=4
X85 xpmaster_am14 ENR xpmaster_am15 VSS sg13_lv_nmos w=8u l=0.13u
X86 VGP VDD cap_cmim w=45u l=45u
X87 xpmaster_am5 ENR xpmaster_am6 VSS sg13_lv_nmos w=8u l=0.13u
X88 xsource3_an15 ENR xsource3_yp VSS sg13_lv_nmos w=8u l=0.13u
X89 xpmaster_gpm NB xpmaster_ns VSS sg13_lv_nmos w=30u l=2u ng=2
X90 SRC2 xsource2_gp xsource2_xp xsource2_xp sg13_lv_pmos w=80u l=1u ng=8
X91 xsource4_an4 ENR xsource4_an5 VSS sg13_lv_nmos w=8u l=0.13u
X92 xsource1_an12 ENR xsource1_an13 VSS sg13_lv_nmos w=8u l=0.13u
X93 xsource3_an6 ENR xsource3_an7 VSS sg13_lv_nmos w=8u l=0.13u
X94 xsource3_ns ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
X95 xsource3_an1 ENR xsource3_an2 VSS sg13_lv_nmos w=8u l=0.13u
X96 xsource1_gp ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X97 xsource3_an4 ENR xsource3_an5 VSS sg13_lv_nmos w=8u l=0.13u
X98 xpmaster_gpm ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X99 VGP VDD cap_cmim w=45u l=45u
X100 xpmaster_am8 ENR xpmaster_am9 VSS sg13_lv_nmos w=8u l=0.13u
X101 xsource1_an5 ENR xsource1_an6 VSS sg13_lv_nmos w=8u l=0.13u
X102 xsource4_an14 ENR xsource4_an15 VSS sg13_lv_nmos w=8u l=0.13u
X103 xsource2_da ENR xsource2_an1 VSS sg13_lv_nmos w=8u l=0.13u
X104 VDD xpmaster_xpm xpmaster_ypm VSS sg13_lv_nmos w=10u l=2u
X105 SRC3 xsource3_gp xsource3_xp xsource3_xp sg13_lv_pmos w=80u l=1u ng=8
X106 xpmaster_am6 ENR xpmaster_am7 VSS sg13_lv_nmos w=8u l=0.13u
X107 xpmaster_dam ENR xpmaster_am1 VSS sg13_lv_nmos w=8u l=0.13u
X108 xsource3_gp NB xsource3_ns VSS sg13_lv_nmos w=30u l=2u ng=2
X109 xpmaster_bs NB xpmaster_bs1 VSS sg13_lv_nmos w=30u l=2u ng=2
X110 xsource1_an1 ENR xsource1_an2 VSS sg13_lv_nmos w=8u l=0.13u
X111 xpmaster_am2 ENR xpmaster_am3 VSS sg13_lv_nmos w=8u l=0.13u
X112 xsource3_an7 ENR xsource3_an8 VSS sg13_lv_nmos w=8u l=0.13u
X113 xsource1_ns ENR VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
X114 xpmaster_bs ENR VDD VDD sg13_lv_pmos w=1u l=0.13u
X115 xpmaster_am11 ENR xpmaster_am12 VSS sg13_lv_nmos w=8u l=0.13u
X116 xsource2_an14 ENR xsource2_an15 VSS sg13_lv_nmos w=8u l=0.13u
X117 xsource1_gp xsource1_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X118 xsource2_an3 ENR xsource2_an4 VSS sg13_lv_nmos w=8u l=0.13u
X119 xsource4_an8 ENR xsource4_an9 VSS sg13_lv_nmos w=8u l=0.13u
X120 xsource3_an12 ENR xsource3_an13 VSS sg13_lv_nmos w=8u l=0.13u
X121 xsource4_xp VGP VDD VDD sg13_lv_pmos w=240u l=2u ng=24
X122 xsource1_da xsource1_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X123 xsource2_an4 ENR xsource2_an5 VSS sg13_lv_nmos w=8u l=0.13u
X124 xsource2_an10 ENR xsource2_an11 VSS sg13_lv_nmos w=8u l=0.13u
X125 xsource4_an7 ENR xsource4_an8 VSS sg13_lv_nmos w=8u l=0.13u
X126 xsource2_da xsource2_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X127 xsource1_an14 ENR xsource1_an15 VSS sg13_lv_nmos w=8u l=0.13u
X128 xpmaster_bs VGP VDD VDD sg13_lv_pmos w=10u l=2u
X129 xpmaster_bs2 NB xpmaster_bs3 VSS sg13_lv_nmos w=30u l=2u ng=2
X130 xsource3_xp VGP VDD VDD sg13_lv_pmos w=240u l=2u ng=24
X131 xsource3_gp VDD cap_cmim w=26u l=26u
X132 xsource2_gp VDD cap_cmim w=26u l=26u
X133 xsource3_an8 ENR xsource3_an9 VSS sg13_lv_nmos w=8u l=0.13u
X134 xsource1_an11 ENR xsource1_an12 VSS sg13_lv_nmos w=8u l=0.13u
X135 xsource2_an9 ENR xsource2_an10 VSS sg13_lv_nmos w=8u l=0.13u
X136 VGP VDD cap_cmim w=45u l=45u
X137 SRC1 xsource1_gp xsource1_xp xsource1_xp sg13_lv_pmos w=80u l=1u ng=8
X138 VDD xsource4_xp xsource4_yp VSS sg13_lv_nmos w=10u l=2u
X139 xpmaster_nsb ENR VSS VSS sg13_lv_nmos w=10u l=0.13u
X140 VGP VDD cap_cmim w=45u l=45u
X141 xsource3_an11 ENR xsource3_an12 VSS sg13_lv_nmos w=8u l=0.13u
X142 xsource2_gp NB xsource2_ns VSS sg13_lv_nmos w=30u l=2u ng=2
X143 xsource2_gp xsource2_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X144 VGP VDD cap_cmim w=45u l=45u
X145 IP VGP VSS rppd w=0.5u l=5u
X146 xpmaster_bs1 NB xpmaster_bs2 VSS sg13_lv_nmos w=30u l=2u ng=2
X147 xpmaster_am10 ENR xpmaster_am11 VSS sg13_lv_nmos w=8u l=0.13u
X148 xpmaster_am7 ENR xpmaster_am8 VSS sg13_lv_nmos w=8u l=0.13u
X149 xsource4_gp xsource4_da VDD VDD sg13_lv_pmos w=20u l=1u ng=2
X150 xsource3_da ENR xsource3_an1 VSS sg13_lv_nmos w=8u l=0.13u
X151 xsource3_an5 ENR xsource3_an6 VSS sg13_lv_nmos w=8u l=0.13u
X152 xsource1_an6 ENR xsource1_an7 VSS sg13_lv_nmos w=8u l=0.13u
X153 xpmaster_am12 ENR xpmaster_am13 VSS sg13_lv_nmos w=8u l=0.13u
X154 xpmaster_am15 ENR xpmaster_ypm VSS sg13_lv_nmos w=8u l=0.13u
X155 xsource4_gp NB xsource4_ns VSS sg13_lv_nmos w=30u l=2u ng=2
X156 xsource4_an5 ENR xsource4_an6 VSS sg13_lv_nmos w=8u l=0.13u
.ends
