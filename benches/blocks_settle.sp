Inumo block simulation: both integrators stepped by the DAC and by a sampled input

* run through inumo/blocks.py, which puts the corner header and the leaf cells ahead of this
* deck and, after it, copies of the top cell's Cf1, Cf2 and integrator reset switches on the top
* cell's net names (s1p, x1p, s2p, x2p, rs, rsb, vcmi)
* the quantizer is left out: its X1 and X2 plates sit on VCM in phase 2, so in the integrating
* phase ota1 and ota2 see only its off switches

.param period=781.25n ramp=1u start=1u edge=1.5n
.param release={start+4*period+period/2+12n}
.param stop={start+8*period}

* supply and references, ramped from zero as in the DC bench
Vsupply vdd 0 pwl(0 0 {ramp} {vdd})
Vvcm vcm_source 0 pwl(0 0 {ramp} {vdd/2})
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Vvcmi vcmi_source 0 pwl(0 0 {ramp} 0.35)
Rvcmi vcmi_source vcmi 100
Cvcmi vcmi 0 100p
Vvrefp vrefp_source 0 pwl(0 0 {ramp} {vdd/2+0.3})
Rvrefp vrefp_source vrefp 100
Cvrefp vrefp 0 100p
Vvrefn vrefn_source 0 pwl(0 0 {ramp} {vdd/2-0.3})
Rvrefn vrefn_source vrefn 100
Cvrefn vrefn 0 100p
Bib1 ib1 0 i=1u*min(time/{ramp}, 1)*min(max(v(ib1)/0.1, 0), 1)
Bib2 ib2 0 i=1u*min(time/{ramp}, 1)*min(max(v(ib2)/0.1, 0), 1)

* phases in the clock generator's order: phase 1 from the clock's rise, p1d falling 3 ns after
* p1, and a 37 ns gap before p2 and p2d
Vp1 p1 0 pulse(0 {vdd} {start+10n} {edge} {edge} {period/2-10n-edge} {period})
Vp1d p1d 0 pulse(0 {vdd} {start+12n} {edge} {edge} {period/2-9n-edge} {period})
Vp2 p2 0 pulse(0 {vdd} {start+period/2+40n} {edge} {edge} {period/2-40n-edge} {period})
Vp2d p2d 0 pulse(0 {vdd} {start+period/2+42n} {edge} {edge} {period/2-40n} {period})
Vrs rs 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
* under reset the Cu1 top plates stay on vcmi and never reach the summing nodes
Bp1r p1r 0 v=max(v(p1), v(rs))
Bp2r p2r 0 v=min(v(p2), {vdd}-v(rs))
Bp1b p1b 0 v={vdd}-v(p1)
Bp1db p1db 0 v={vdd}-v(p1d)
Bp2b p2b 0 v={vdd}-v(p2)
Bp2db p2db 0 v={vdd}-v(p2d)
Brsb rsb 0 v={vdd}-v(rs)

* input: +30 mV sampled at the end of reset, then zero
.param t5={start+5*period}
Binp inp_source 0 v=v(vcm)+0.015*(time < {t5} ? 1 : 0)
Binn inn_source 0 v=v(vcm)-0.015*(time < {t5} ? 1 : 0)
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* element bits, changed 5 ns into each gap: 1100 through reset and the first integration, then
* 1000, 1111 and 1100, so X1 steps by about +0.03, +0.3 and -0.6 V and X2 by 0, +0.03, +0.33
* and -0.27 V
.param shift={period/2+5n}
Ve0 e0 0 {vdd}
Ve1 e1 0 pwl(0 {vdd} {start+5*period+shift} {vdd} {start+5*period+shift+edge} 0 {start+6*period+shift} 0 {start+6*period+shift+edge} {vdd})
Ve2 e2 0 pwl(0 0 {start+6*period+shift} 0 {start+6*period+shift+edge} {vdd} {start+7*period+shift} {vdd} {start+7*period+shift+edge} 0)
Ve3 e3 0 pwl(0 0 {start+6*period+shift} 0 {start+6*period+shift+edge} {vdd} {start+7*period+shift} {vdd} {start+7*period+shift+edge} 0)

* first integrator, as in the top cell
Xsampler1 inp inn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 s1p s1n vcmi p1r p1d p1db p2r vdd 0 sampler1
Xdac e0 e1 e2 e3 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 vrefp vrefn p2d p2db vdd 0 dac
Xota1 s1n s1p x1p x1n vcm ib1 p1 p1b p2 p2b vdd 0 ota1

* second integrator
Xsampler2 x1p x1n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b vdd 0 sampler2
Xota2 s2n s2p x2p x2n vcm ib2 p1 p1b p2 p2b vdd 0 ota2

* estimated wire loads of the top cell
Cw_s1p s1p 0 5f
Cw_s1n s1n 0 5f
Cw_s2p s2p 0 5f
Cw_s2n s2n 0 5f
Cw_x1p x1p 0 15f
Cw_x1n x1n 0 15f
Cw_x2p x2p 0 15f
Cw_x2n x2n 0 15f

.tran 0.5n {stop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n)
run
wrdata settle.txt v(x1p) v(x1n) v(x2p) v(x2n)
quit
.endc
.end
