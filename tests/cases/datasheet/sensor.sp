Sensor through an included front end

.include $ROOT/tests/cases/datasheet/front.inc

vvdda vdda 0 {vdd}
xfront vdda 0 iptat ictat front
.end
