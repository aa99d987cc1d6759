* Model bench header for the known macro, in place of the kit's
.param vdd=1.2
.temp 27
.option seed=1

* wire-load capacitor of the kit, as an ideal capacitor
.subckt cparasitic 1 2 c=1f
C1 1 2 {c}
.ends cparasitic
