Front-end mirror loop phase margin

.include $ROOT/benches/loop.inc

* Start each npn13G2 of the schematic core at zero rise
.nodeset v(xcore.xq1a.t)=0 v(xcore.xq1b.t)=0 v(xcore.xq1c.t)=0 v(xcore.xq1d.t)=0 v(xcore.xq8_1.t)=0
+ v(xcore.xq8_2.t)=0 v(xcore.xq8_3.t)=0 v(xcore.xq8_4.t)=0 v(xcore.xq8_5.t)=0
+ v(xcore.xq8_6.t)=0 v(xcore.xq8_7.t)=0 v(xcore.xq8_8.t)=0 v(xcore.xq8_9.t)=0
+ v(xcore.xq8_10.t)=0 v(xcore.xq8_11.t)=0 v(xcore.xq8_12.t)=0 v(xcore.xq8_13.t)=0
+ v(xcore.xq8_14.t)=0 v(xcore.xq8_15.t)=0 v(xcore.xq8_16.t)=0 v(xcore.xq8_17.t)=0
+ v(xcore.xq8_18.t)=0 v(xcore.xq8_19.t)=0 v(xcore.xq8_20.t)=0 v(xcore.xq8_21.t)=0
+ v(xcore.xq8_22.t)=0 v(xcore.xq8_23.t)=0 v(xcore.xq8_24.t)=0 v(xcore.xq8_25.t)=0
+ v(xcore.xq8_26.t)=0 v(xcore.xq8_27.t)=0 v(xcore.xq8_28.t)=0 v(xcore.xq8_29.t)=0
+ v(xcore.xq8_30.t)=0 v(xcore.xq8_31.t)=0 v(xcore.xq8_32.t)=0 v(xcore.xqc1.t)=0
+ v(xcore.xqc2.t)=0 v(xcore.xqc3.t)=0 v(xcore.xqc4.t)=0 v(xcore.xqc5.t)=0 v(xcore.xqc6.t)=0
+ v(xcore.xqc7.t)=0 v(xcore.xqc8.t)=0

.end
