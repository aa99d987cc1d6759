* Jolmir macro opened at the deck's top level
* Decks that probe X, G or VGN use this in place of the jolmir level, because the sign-off maps an
* inner net of the drawn array to its extracted name only under an instance made by the deck itself.
XREF VDD 0 EN ENB PB NB IM jolmir_ref
XSTART VDD 0 ENB PB NB jolmir_startup
XARRAY VDD 0 ENB PB IM OUT1 OUT2 OUT3 OUT4 jolmir_array

* wire loads of the jolmir level
XCWPB PB 0 cparasitic c=50f
XCWIM IM 0 cparasitic c=50f
XCWENB ENB 0 cparasitic c=30f
