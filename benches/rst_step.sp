ota1 and ota2 common-mode step under reset

.param period=781.25n step_at={12*period} charge=50f

* supply and references behind their source impedance
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Csupply vdd 0 1n
Vvcm vcmsource 0 {vdd/2}
Rvcm vcmsource vcm 100
Cvcm vcm 0 100p
Vvcmi vcmisource 0 0.35
Rvcmi vcmisource vcmi 100
Cvcmi vcmi 0 100p

* cmfb phases, reset held for the whole run
Vp1 p1source 0 pulse(0 {vdd} 0 1n 1n 380n {period})
Vp1b p1bsource 0 pulse({vdd} 0 0 1n 1n 380n {period})
Vp2 p2source 0 pulse(0 {vdd} {period/2} 1n 1n 380n {period})
Vp2b p2bsource 0 pulse({vdd} 0 {period/2} 1n 1n 380n {period})
Rp1 p1source p1 100
Rp1b p1bsource p1b 100
Rp2 p2source p2 100
Rp2b p2bsource p2b 100

* 50 fC drawn from each output of each integrator at the start of a phase 1
Istep1p o1p 0 pulse(0 {charge/100n} {step_at} 1n 1n 98n 1)
Istep1n o1n 0 pulse(0 {charge/100n} {step_at} 1n 1n 98n 1)
Istep2p o2p 0 pulse(0 {charge/100n} {step_at} 1n 1n 98n 1)
Istep2n o2n 0 pulse(0 {charge/100n} {step_at} 1n 1n 98n 1)

* ota1 under reset, cf1 as one capacitor a side, switches as in the top cell
Ib1 ib1 0 1u
Xota1 s1n s1p o1p o1n vcm ib1 p1 p1b p2 p2b vdd 0 ota1
XCF1P s1p o1p cap_cmim w=32.6u l=32.6u
XCF1N s1n o1n cap_cmim w=32.6u l=32.6u
XMR1P s1p vdd vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMR1N s1n vdd vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMS1N o1p vdd o1n 0 sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u
XMS1P o1p 0 o1n vdd sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u

* ota2 under reset
Ib2 ib2 0 1u
Xota2 s2n s2p o2p o2n vcm ib2 p1 p1b p2 p2b vdd 0 ota2
XCF2P s2p o2p cap_cmim w=16.3u l=16.3u
XCF2N s2n o2n cap_cmim w=16.3u l=16.3u
XMR2P s2p vdd vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMR2N s2n vdd vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMS2N o2p vdd o2n 0 sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u
XMS2P o2p 0 o2n vdd sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n)
* the switched-capacitor cmfb has no dc solution, so the run starts from zero and settles
* for twelve cycles before the step
tran 2n 15.625u uic
let period = 781.25e-9
let start = 12*period
let stop = 20*period
let before = start-10e-9
let final = stop-10e-9
let rebound = start+period

* common mode sampled at the end of each phase 2, since the cmfb kicks it within a cycle;
* figures are the dip, the rebound past the final value and the cycles until the samples
* stay within 0.1 mV of it
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
meas tran before1 find cm1 at=$&before
meas tran final1 find cm1 at=$&final
meas tran low1 min cm1 from=$&start to=$&rebound
meas tran high1 max cm1 from=$&rebound to=$&stop
meas tran before2 find cm2 at=$&before
meas tran final2 find cm2 at=$&final
meas tran low2 min cm2 from=$&start to=$&rebound
meas tran high2 max cm2 from=$&rebound to=$&stop
let last1 = 12
let last2 = 12
let k = 13
while k < 20
  let t = k*period-10e-9
  meas tran sample1 find cm1 at=$&t
  meas tran sample2 find cm2 at=$&t
  if abs(sample1-final1) > 1e-4
    let last1 = k
  end
  if abs(sample2-final2) > 1e-4
    let last2 = k
  end
  let k = k+1
end

let ota1_rst_step_mv = (before1-low1)*1e3
let ota1_rst_rebound_mv = (high1-final1)*1e3
let ota1_rst_settle_cycles = last1-11
let ota1_rst_drift_mv = (final1-before1)*1e3
let ota2_rst_step_mv = (before2-low2)*1e3
let ota2_rst_rebound_mv = (high2-final2)*1e3
let ota2_rst_settle_cycles = last2-11
let ota2_rst_drift_mv = (final2-before2)*1e3
echo "ota1_rst_step_mv = $&ota1_rst_step_mv"
echo "ota1_rst_rebound_mv = $&ota1_rst_rebound_mv"
echo "ota1_rst_settle_cycles = $&ota1_rst_settle_cycles"
echo "ota1_rst_drift_mv = $&ota1_rst_drift_mv"
echo "ota2_rst_step_mv = $&ota2_rst_step_mv"
echo "ota2_rst_rebound_mv = $&ota2_rst_rebound_mv"
echo "ota2_rst_settle_cycles = $&ota2_rst_settle_cycles"
echo "ota2_rst_drift_mv = $&ota2_rst_drift_mv"
.endc

.end
