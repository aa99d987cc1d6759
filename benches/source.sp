Jolmir source output bench
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_bank.spice
.include source.inc
.end
