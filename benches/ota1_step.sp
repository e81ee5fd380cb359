ota1 phase-2 step with the bottom-plate kick

.param period=781.25n

* supplies, references and inputs: +0.5 of full scale against a dac code of -0.5, so the first
* integration after reset moves X1 by a whole full-scale step
VDD vdd 0 pwl(0 0 100n {vdd})
VCM vcm_source 0 {vdd/2}
RCM vcm_source vcm 100
VCMI vcmi_source 0 0.35
RCMI vcmi_source vcmi 100
VREFP vrefp_source 0 {vdd/2+0.3}
RREFP vrefp_source vrefp 100
VREFN vrefn_source 0 {vdd/2-0.3}
RREFN vrefn_source vrefn 100
VINP inp_source 0 {vdd/2+0.15}
RINP inp_source inp 1k
VINN inn_source 0 {vdd/2-0.15}
RINN inn_source inn 1k
VCLK clock_source 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
RCLK clock_source clock 1k
VRST reset_source 0 pwl(0 {vdd} {2.5*period+100n} {vdd} {2.5*period+101n} 0)
RRST reset_source reset 1k
VHIGH high_source 0 {vdd}
RE0 high_source e0 1k
RE1 0 e1 1k
RE2 0 e2 1k
RE3 0 e3 1k
IB1 ib1 0 1u

* first integrator as in the top cell, with sampler2 and the four X1 summing branches as load
XCLOCK clock reset p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb vdd 0 clockgen
XSAMPLE inp inn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn vcmi p1r p1d p1db p2r vdd 0 sampler1
XDAC e0 e1 e2 e3 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 vrefp vrefn p2d p2db vdd 0 dac
XOTA sn sp x1p x1n vcm ib1 p1 p1b p2 p2b vdd 0 ota1
XCFP sp x1p cap_cmim w=32.6u l=32.6u
XCFN sn x1n cap_cmim w=32.6u l=32.6u
XMRP sp rs vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMRN sn rs vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMSN x1p rs x1n 0 sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u
XMSP x1p rsb x1n vdd sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u
XSAMPLE2 x1p x1n s2p s2n vcm vcmi p1 p1b p1d p1db p2 p2b vdd 0 sampler2
VS2P s2p vcmi 0
VS2N s2n vcmi 0
XSUM0 vcm vcm x1p x1n vcm vcm vrefp vrefn p2 p2b p2 p2b vcm vcmi p1d p1db p2 p2b q0p q0n vdd 0 summer
XSUM1 vcm vcm x1p x1n vcm vcm vrefp vrefn p2 p2b p2b p2 vcm vcmi p1d p1db p2 p2b q1p q1n vdd 0 summer
XSUM2 vcm vcm x1p x1n vcm vcm vrefp vrefn p2b p2 p2 p2b vcm vcmi p1d p1db p2 p2b q2p q2n vdd 0 summer
XSUM3 vcm vcm x1p x1n vcm vcm vrefp vrefn p2b p2 p2b p2 vcm vcmi p1d p1db p2 p2b q3p q3n vdd 0 summer
* comparator inputs in place of the strongarm stages
CQ0P q0p 0 5f
CQ0N q0n 0 5f
CQ1P q1p 0 5f
CQ1N q1n 0 5f
CQ2P q2p 0 5f
CQ2N q2n 0 5f
CQ3P q3p 0 5f
CQ3N q3n 0 5f
RQ0P q0p vcmi 100meg
RQ0N q0n vcmi 100meg
RQ1P q1p vcmi 100meg
RQ1N q1n vcmi 100meg
RQ2P q2p vcmi 100meg
RQ2N q2n vcmi 100meg
RQ3P q3p vcmi 100meg
RQ3N q3n vcmi 100meg

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(p2d) v(vdd)
tran 0.5n 4000n
let half = vecmax(v(vdd))/2
let t0 = 2.5*781.25e-9+100e-9

* first phase 2 that integrates after reset: step, wrong-way kick after p2d, settling to 0.1 % of the step
let x1 = v(x1p)-v(x1n)
meas tran p2rise when v(p2)=$&half rise=1 from=$&t0
meas tran p2fall when v(p2)=$&half fall=1 from=$&p2rise
meas tran p2drise when v(p2d)=$&half rise=1 from=$&p2rise
let before = p2rise - 1e-9
let end = p2fall - 1e-9
meas tran x1start find x1 at=$&before
meas tran x1end find x1 at=$&end
meas tran x1low min x1 from=$&p2drise to=$&end
meas tran x1high max x1 from=$&p2drise to=$&end
let step = x1end-x1start
let band = abs(x1-x1end)
let limit = 1e-3*abs(step)
meas tran settled when band=$&limit fall=last from=$&p2drise to=$&end
let ota1_step_v = step
if step > 0
  let ota1_kick_v = x1start-x1low
else
  let ota1_kick_v = x1high-x1start
end
let ota1_settle_ns = (settled-p2drise)*1e9
let ota1_settle_margin_ns = (end-settled)*1e9
echo "ota1_step_v = $&ota1_step_v"
echo "ota1_kick_v = $&ota1_kick_v"
echo "ota1_settle_ns = $&ota1_settle_ns"
echo "ota1_settle_margin_ns = $&ota1_settle_margin_ns"
.endc

.end
