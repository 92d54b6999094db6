Front-end mirror loop phase margin

.include $ROOT/benches/loop.inc

.end
