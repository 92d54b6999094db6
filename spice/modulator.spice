* Husotherm second-order modulator

.subckt modulator vdda vss en_b ck vbp vcm vcm_sc iptat ictat bs bs_b

* first integrator, active RC
xota1 vdda vss vbp vcm sum v1 ota_miller
* C1 4.8 pF
xc1 sum v1 cap_cmim w=56.6u l=56.6u
xsteer vdda vss bs bs_b en_b iptat ictat sum dump v1 dac_steer
xdump vdda vss vbp vcm dump dump dumper

* second integrator, switched capacitor
xint2 vdda vss ph1 ph1_b ph2 ph2_b en_b v1 vcm_sc int2_n v2 sc_int2
xota2 vdda vss vbp vcm int2_n v2 ota_sc

* quantizer
xclock vdda vss en_b ck ph1 ph1_b ph2 ph2_b latch clockgen
xcomp vdda vss en_b latch v2 v1 vcm bs bs_b comparator

* vcm decoupling against comparator kickback
xccm vcm vss cap_cmim w=40u l=40u

* vcm_sc decoupling, 5 pF
* The sampling capacitor draws two steps of up to 0.165 pC a cycle while v1 sits 0.66 V below
* vcm_sc, and the stack returns only its 0.13 uA between cycles. 5 pF holds one cycle's step
* near 65 mV. v1 settles about 2 vcm_sc - vcm, so vcm_sc's movement shifts v1's range, and the
* early bench at tt (extracted fe_core) kept vcm_sc within 1.120 to 1.257 V.
xccm_sc vcm_sc vss cap_cmim w=57.7u l=57.7u

.ends modulator
