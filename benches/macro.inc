* Jolmir macro opened at the deck's top level
* Decks that probe X, G or VGN use this in place of the jolmir level, because the sign-off maps an
* inner net of the drawn array to its extracted name only under an instance made by the deck itself.
XBIAS VDD 0 EN ENB ENR PB NB IMB IP jolmir_bias
XARRAY VDD 0 ENB PB IM OUT1 OUT2 OUT3 OUT4 jolmir_array
XBANK VDD 0 ENR NB IP SRC1 SRC2 SRC3 SRC4 jolmir_bank

* reference current into the master, read as i(VIM)
VIM IMB IM 0

* wire loads of the jolmir level
XCWPB PB 0 cparasitic c=50f
XCWIM IM 0 cparasitic c=50f
XCWENB ENB 0 cparasitic c=30f
XCWIP IP 0 cparasitic c=50f
XCWNB NB 0 cparasitic c=50f
XCWENR ENR 0 cparasitic c=30f
