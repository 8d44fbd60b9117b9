* seeded noise sources of integrator 1 in the loop, written by python3 benches/noisebench.py sources
* the sine deck writes noise_sources.txt from the .noise run of its own corner before the transient
anoise %v([nz_inp nz_xp nz_xn nz_sxp nz_sxn nz_xsp nz_xsn nz_mp nz_mn nz_ymp nz_ymn nz_ysp nz_ysn nz_scp nz_scn nz_sdp nz_sdn nz_dcp nz_dcn nz_outp nz_outn nz_ts]) noise_table
.model noise_table filesource (file="noise_sources.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0] amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=true)
Bnoise_dacp inp 0 i = 1e-9*v(nz_inp)*0.5*(1+tanh(20*(v(xdut.q)-v(xdut.qb))))
Bnoise_dacn inn 0 i = 1e-9*v(nz_inp)*(1-0.5*(1+tanh(20*(v(xdut.q)-v(xdut.qb)))))
Bnoise_xp xdut.xint1.xp xdut.vdd_sw i = 1e-9*v(nz_xp)
Bnoise_xn xdut.xint1.xn xdut.vdd_sw i = 1e-9*v(nz_xn)
Bnoise_sxp xdut.xint1.sxp 0 i = 1e-9*v(nz_sxp)
Bnoise_sxn xdut.xint1.sxn 0 i = 1e-9*v(nz_sxn)
Bnoise_xsp xdut.xint1.xp xdut.xint1.sxp i = 1e-9*v(nz_xsp)
Bnoise_xsn xdut.xint1.xn xdut.xint1.sxn i = 1e-9*v(nz_xsn)
Bnoise_mp xdut.xint1.mp xdut.vdd_sw i = 1e-9*v(nz_mp)
Bnoise_mn xdut.xint1.mn xdut.vdd_sw i = 1e-9*v(nz_mn)
Bnoise_ymp xdut.xint1.yp xdut.xint1.mp i = 1e-9*v(nz_ymp)
Bnoise_ymn xdut.xint1.yn xdut.xint1.mn i = 1e-9*v(nz_ymn)
Bnoise_ysp xdut.xint1.yp xdut.xint1.scp i = 1e-9*v(nz_ysp)
Bnoise_ysn xdut.xint1.yn xdut.xint1.scn i = 1e-9*v(nz_ysn)
Bnoise_scp xdut.xint1.scp 0 i = 1e-9*v(nz_scp)
Bnoise_scn xdut.xint1.scn 0 i = 1e-9*v(nz_scn)
Bnoise_sdp xdut.xint1.scp xdut.xint1.dcp i = 1e-9*v(nz_sdp)
Bnoise_sdn xdut.xint1.scn xdut.xint1.dcn i = 1e-9*v(nz_sdn)
Bnoise_dcp xdut.xint1.dcp 0 i = 1e-9*v(nz_dcp)
Bnoise_dcn xdut.xint1.dcn 0 i = 1e-9*v(nz_dcn)
Bnoise_outp xdut.x1p xdut.xint1.ts i = 1e-9*v(nz_outp)
Bnoise_outn xdut.x1n xdut.xint1.ts i = 1e-9*v(nz_outn)
Bnoise_ts xdut.xint1.ts 0 i = 1e-9*v(nz_ts)
