Front-end mirror loop phase margin with the drawn core

* Schematic cells around the extracted core
.include $ROOT/build/spice/fe_bias.spice
.include $ROOT/build/spice/fe_ota.spice
.include $ROOT/build/spice/fe_startup.spice
.include $ROOT/build/spice/ctat_source.spice

.include $ROOT/benches/loop.inc

.end
