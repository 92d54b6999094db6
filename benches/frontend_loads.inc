* Front end with stand-ins for the modulator

* The modulator biases 24 units from vbp and decouples vcm with 2 pF and vcm_sc with 5 pF. OTA1 and the
* dumper hold both current outputs at vcm, so iptat sinks into a two-diode stack at the
* density of vcm's own stack, and ictat draws from a follower whose source sits at vcm.
.subckt frontend_loaded vdda en en_b vbp vcm vbe iptat ictat
xfe vdda 0 en en_b vbp vcm vcm_sc vbe iptat ictat frontend
xbias_users bias_sink vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=24
xbias_sink bias_sink bias_sink 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=24
xcm vcm 0 cap_cmim w=36u l=36u m=1
xcm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1
vsum iptat sum dc 0
xsum_top sum sum sum_mid 0 npn13G2 Nx=4
xsum_bottom sum_mid sum_mid 0 0 npn13G2 Nx=4
xdump_bias dump_gate vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=5
xdump_diode dump_gate dump_gate dump_ref 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xdump_top dump_ref dump_ref dump_mid 0 npn13G2 Nx=4
xdump_bottom dump_mid dump_mid 0 0 npn13G2 Nx=4
vctat ictat_hold ictat dc 0
xdump vdda dump_gate ictat_hold 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends frontend_loaded
