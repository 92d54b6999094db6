* Husotherm second-order modulator

.subckt modulator vdda vss en_b ck vbp vcm vcm_sc iptat ictat bs bs_b

* first integrator, active RC
xota1 vdda vss vbp vcm sum v1 ota_miller
* C1 4.8 pF halves every step of v1 and v2 against 2.4 pF, to keep both outputs off their rails
* at fast_hot, where vcm is near 0.96 V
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
* The sampling capacitor draws 2 Cs (v1 - vcm_sc) a cycle from vcm_sc, up to about 0.3 pC
* while v1 sits 0.6 V below it, so 5 pF holds one cycle's step near 60 mV. The loop holds v1's
* mean at 2 vcm_sc - vcm, so vcm_sc must sit at vcm's level and settle within the 50 us of
* settling, which the stack's two bias units do for 5 pF at slow_cold. The early bench
* (extracted fe_core) kept vcm_sc within 1.184 to 1.241 V at tt and 0.902 to 0.975 V at fast_hot.
xccm_sc vcm_sc vss cap_cmim w=57.7u l=57.7u

.ends modulator
