buffer_block: cml_buffer driven by a 10 GHz ring node, loaded by serializer inputs

.param fin=10e9
.param amp=0.35
.param tstart=2n
.param tstop=3n

* supply
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.5

* ring node stand-in
vring ring_src 0 dc {vdd} sin({vdd} {amp} {fin})
rring ring_src drive 100
vsense drive in 0

* vb_tail reference
ibtail vsup vb_tail 100u
xmtref vb_tail vb_tail 0 0 sg13_lv_nmos w=4u l=0.5u

xdut in outp outn vb_tail vdd 0 cml_buffer

* serializer inputs
xlp 0 outp 0 0 sg13_lv_nmos w=4u l=0.13u
xln 0 outn 0 0 sg13_lv_nmos w=4u l=0.13u
xwp outp 0 cparasitic c=20f
xwn outn 0 cparasitic c=20f

* differential output
bdiff diff 0 v = v(outp) - v(outn)
bdrop drop 0 v = v(vsup) - v(vdd)

* fundamental of v(in) and i(in)
bvcos vcos 0 v = (v(in) - vdd) * cos(2 * pi * fin * time)
bvsin vsin 0 v = (v(in) - vdd) * sin(2 * pi * fin * time)
bicos icos 0 v = i(vsense) * cos(2 * pi * fin * time)
bisin isin 0 v = i(vsense) * sin(2 * pi * fin * time)

.save v(in) v(outp) v(outn) v(diff) v(drop) v(vcos) v(vsin) v(icos) v(isin)
.tran 0.5p {tstop}

* figures over ten whole periods
.meas tran diff_max max v(diff) from={tstart} to={tstop}
.meas tran diff_min min v(diff) from={tstart} to={tstop}
.meas tran swing_mv param='(diff_max - diff_min) * 1000'

.meas tran outp_avg avg v(outp) from={tstart} to={tstop}
.meas tran outn_avg avg v(outn) from={tstart} to={tstop}
.meas tran outcm_v param='(outp_avg + outn_avg) / 2'

* trigger edge at 2.1 ns, one input period clear of the window start
.meas tran delay_s trig v(in) val={vdd} rise=1 td=2.05n targ v(diff) val=0 rise=1 td=2.1n
.meas tran delay_ps param='delay_s * 1e12'

.meas tran drop_avg avg v(drop) from={tstart} to={tstop}
.meas tran supply_ma param='drop_avg / 0.5 * 1000'

.meas tran vc integ v(vcos) from={tstart} to={tstop}
.meas tran vs integ v(vsin) from={tstart} to={tstop}
.meas tran ic integ v(icos) from={tstart} to={tstop}
.meas tran is integ v(isin) from={tstart} to={tstop}
.meas tran cin_ff param='(ic * vs - is * vc) / (vc * vc + vs * vs) / (6.2831853 * fin) * 1e15'
.meas tran rin_kohm param='(vc * vc + vs * vs) / (ic * vc + is * vs) / 1000'

.end
