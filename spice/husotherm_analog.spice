* Husotherm analog top

.subckt husotherm_analog vdda vddd vss enable clk_a bit

* level shifters
xup_enable vddd vdda vss enable en en_b level_up
xup_clock vddd vdda vss clk_a ck ck_b level_up
xdown_bit vddd vss bs bit level_down

xfront vdda vss en en_b vbp vcm vcm_sc vbe iptat ictat frontend
xmod vdda vss en_b ck vbp vcm vcm_sc iptat ictat bs bs_b modulator

.ends husotherm_analog
