buffer_duty: cml_buffer at 10 GHz into its serializer load, after the servo has settled

.param fin=10e9
.param amp=0.35

* supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.5

* ring node stand-in
vring ring_src 0 dc {vdd} sin({vdd} {amp} {fin})
rring ring_src in 100

* vb_tail reference
ibtail vsup vb_tail 100u
xmtref vb_tail vb_tail 0 0 sg13_lv_nmos w=4u l=0.5u

xdut in outp outn vb_tail vdd 0 cml_buffer

* serializer inputs and output wiring
xlp 0 outp 0 0 sg13_lv_nmos w=4u l=0.13u
xln 0 outn 0 0 sg13_lv_nmos w=4u l=0.13u
xwp outp 0 cparasitic c=20f
xwn outn 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.5p 6n 4.5n
wrdata buffer_duty.txt v(outp) v(outn)
.endc

.end
