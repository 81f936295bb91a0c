* KARDIS two-tone drive into the core and coils instanced in the deck, so that
* signoff renames the core's inner nets once it is extracted
.include twotone_source.inc
.include core_dut.inc
