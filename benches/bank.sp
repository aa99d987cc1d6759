Jolmir drawn bank output bench
.include ../cells/jolmir_ref.spice
.include ../cells/jolmir_startup.spice
.include ../cells/jolmir_bias.spice
.include ../cells/jolmir_master.spice
.include ../cells/jolmir_sink.spice
.include ../cells/jolmir_array.spice
.include ../cells/jolmir_pmaster.spice
.include ../cells/jolmir_source.spice
.include ../cells/jolmir_bank.spice

* reference, start-up, array and bank at this level, so that the bank's inner nets keep their names
* The bias with a bare diode on IM in place of the array found no operating point at slow_cold (see the
* design notes, Operating point with the bias and the bank drawn), so the bank runs in the whole macro.
.include source.inc
.end
