* Jolmir bias distribution macro
.subckt jolmir VDD VSS EN OUT1 OUT2 OUT3 OUT4 SRC1 SRC2 SRC3 SRC4

* bias, array and bank
XBIAS VDD VSS EN ENB ENR PB NB IM IP jolmir_bias
XARRAY VDD VSS ENB PB IM OUT1 OUT2 OUT3 OUT4 jolmir_array
XBANK VDD VSS ENR NB IP SRC1 SRC2 SRC3 SRC4 jolmir_bank

* estimated wire loads
XCWPB PB VSS cparasitic c=50f ; PMOS gate line from the reference to the array
XCWIM IM VSS cparasitic c=50f ; master input from the reference to the array
XCWENB ENB VSS cparasitic c=30f ; clamp line to the array
XCWIP IP VSS cparasitic c=50f ; PMOS master input from the reference to the bank
XCWNB NB VSS cparasitic c=50f ; NMOS bias line from the reference to the bank
XCWENR ENR VSS cparasitic c=30f ; clamp line to the bank
.ends jolmir
