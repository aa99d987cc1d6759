* Common-mode amplifier tail for the benches
* VLOAD is the n-well of the input pairs and goes to VDD.
.subckt jolmir_cmload VLOAD VSS INP INN TAIL

* input pair
XMP1 D1 INP TAIL VLOAD sg13_lv_pmos w=80u l=0.5u ng=8 ; weak inversion, so SRC moves little with its current, 10 um fingers
XMP2 OUT INN TAIL VLOAD sg13_lv_pmos w=80u l=0.5u ng=8 ; well at VDD, its body effect narrows the headroom spread over the supply

* mirror and wiring
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ; diode at 0.24 to 0.35 V, so the pair keeps at least 0.23 V of drain and stays saturated
XMN2 OUT D1 VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ; amplifier output, a copy of the diode
XCW OUT VSS cparasitic c=50f ; output wiring
.ends jolmir_cmload

* four amplifier tails behind one level-shift output
.subckt jolmir_cmloads VLOAD VSS INPS INNS TAIL1 TAIL2 TAIL3 TAIL4
RINP INPS INP 1k ; source follower of the level shift, about 1/gm
RINN INNS INN 1k ; source follower of the level shift, about 1/gm
XLOAD1 VLOAD VSS INP INN TAIL1 jolmir_cmload
XLOAD2 VLOAD VSS INP INN TAIL2 jolmir_cmload
XLOAD3 VLOAD VSS INP INN TAIL3 jolmir_cmload
XLOAD4 VLOAD VSS INP INN TAIL4 jolmir_cmload
.ends jolmir_cmloads
