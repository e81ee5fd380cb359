comparator decision time at 10 mV overdrive, each slice through its own summing network

.param ramp=10n first=40n period=150n high=70n
* the outer thresholds sit about 2 mV off at the summing node, so U is stepped 12.5 mV past each one to keep every strobe at 10 mV or more
.param attenuation=0.225 overdrive=12.5m
.param step={overdrive/attenuation}

* supplies and references
* every source starts from zero, because the operating point of the clock generator does not converge at ss_cold
VSUPPLY vdd 0 PWL(0 0 {ramp} {vdd})
VREFPS vrefp_s 0 PWL(0 0 {ramp} {vdd/2+0.3})
RREFP vrefp_s vrefp 100
CREFP vrefp 0 100p
VREFNS vrefn_s 0 PWL(0 0 {ramp} {vdd/2-0.3})
RREFN vrefn_s vrefn 100
CREFN vrefn 0 100p
VCMS vcm_s 0 PWL(0 0 {ramp} {vdd/2})
RCM vcm_s vcm 100
CCM vcm 0 100p
VCMIS vcmi_s 0 PWL(0 0 {ramp} 0.35)
RCMI vcmi_s vcmi 100
CCMI vcmi 0 100p

* clock and reset
* the clock runs at 6.67 MHz, which leaves every delay of the clock generator inside its half period at ss_cold
VCLK clk_s 0 PULSE(0 {vdd} {first} 1n 1n {high-1n} {period})
RCLK clk_s clk 1k
VRST rst_s 0 0
RRST rst_s rst 1k

xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb vdd 0 clockgen

* unused phase lines
XLP1 p1 0 cap_cmim w=5.75u l=5.75u ; 50 fF
XLP1B p1b 0 cap_cmim w=5.75u l=5.75u
XLP2D p2d 0 cap_cmim w=5.75u l=5.75u
XLP2DB p2db 0 cap_cmim w=5.75u l=5.75u
XLP1R p1r 0 cap_cmim w=5.75u l=5.75u
XLP2R p2r 0 cap_cmim w=5.75u l=5.75u
XLRS rs 0 cap_cmim w=5.75u l=5.75u
XLRSB rsb 0 cap_cmim w=5.75u l=5.75u

* samplers, OTAs and wiring on the shared phase lines
XLP1D p1d 0 cap_cmim w=8.1u l=8.1u ; 100 fF
XLP1DB p1db 0 cap_cmim w=11.2u l=11.2u ; 190 fF
XLP2 p2 0 cap_cmim w=5.75u l=5.75u ; 50 fF
XLP2B p2b 0 cap_cmim w=6.8u l=6.8u ; 70 fF

* U through 1 kohm a side, scaled with the supply ramp
* below, above and below the first threshold, then above and below each of the others
VU u 0 PWL(0 {-0.45-step}
+ 189n {-0.45-step} 190n {-0.45+step}
+ 339n {-0.45+step} 340n {-0.45-step}
+ 489n {-0.45-step} 490n {-0.15+step}
+ 639n {-0.15+step} 640n {-0.15-step}
+ 789n {-0.15-step} 790n {0.15+step}
+ 939n {0.15+step} 940n {0.15-step}
+ 1089n {0.15-step} 1090n {0.45+step}
+ 1239n {0.45+step} 1240n {0.45-step})
BUP up_s 0 V=v(vcm_s)*(1+v(u)/{vdd})
BUN un_s 0 V=v(vcm_s)-v(vcm_s)*v(u)/{vdd}
RUP up_s up 1k
RUN un_s un 1k

* integrator outputs at VCM through 5 kohm
RX1P vcm_s x1p 5k
RX1N vcm_s x1n 5k
RX2P vcm_s x2p 5k
RX2N vcm_s x2n 5k

xq up un x1p x1n x2p x2n vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t0 t1 t2 t3 vdd0 0 quantizer
VQ vdd vdd0 0

* DAC switch inputs
CT0 t0 0 10f
CT1 t1 0 10f
CT2 t2 0 10f
CT3 t3 0 10f

.control
set num_threads=1
save vdd pc t0 t1 t2 t3 i(vq) xq.xs0.sp xq.xs0.sn xq.xs1.sp xq.xs1.sn xq.xs2.sp xq.xs2.sn xq.xs3.sp xq.xs3.sn
* a 0.5 ns maximum step: with the default step the run at ss_cold stopped on "timestep too small"
* at its sixth strobe (design notes, Whole-modulator transient too slow and stopping)
tran 0.1n 1390n 0 0.5n
let supply = v(vdd)[length(v(vdd))-1]
let level = supply/2
let early = 0.2*level
let tdec = 0
let odmin = 1
let cmstep = 0
let diffstep = 0

* slice 0
let node = v(xq.xs0.sp)-v(xq.xs0.sn)
let common = (v(xq.xs0.sp)+v(xq.xs0.sn))/2
* a failed measure keeps its old value, so each is preset to a value that fails the figure
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=190n
meas tran delay trig v(pc) val=$&level rise=1 td=190n targ v(t0) val=$&level rise=1 td=190n
meas tran before find node when v(pc)=$&early rise=1 td=190n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=190n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=340n
meas tran delay trig v(pc) val=$&level rise=1 td=340n targ v(t0) val=$&level fall=1 td=340n
meas tran before find node when v(pc)=$&early rise=1 td=340n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=340n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end

* slice 1
let node = v(xq.xs1.sp)-v(xq.xs1.sn)
let common = (v(xq.xs1.sp)+v(xq.xs1.sn))/2
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=490n
meas tran delay trig v(pc) val=$&level rise=1 td=490n targ v(t1) val=$&level rise=1 td=490n
meas tran before find node when v(pc)=$&early rise=1 td=490n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=490n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=640n
meas tran delay trig v(pc) val=$&level rise=1 td=640n targ v(t1) val=$&level fall=1 td=640n
meas tran before find node when v(pc)=$&early rise=1 td=640n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=640n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end

* slice 2
let node = v(xq.xs2.sp)-v(xq.xs2.sn)
let common = (v(xq.xs2.sp)+v(xq.xs2.sn))/2
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=790n
meas tran delay trig v(pc) val=$&level rise=1 td=790n targ v(t2) val=$&level rise=1 td=790n
meas tran before find node when v(pc)=$&early rise=1 td=790n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=790n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=940n
meas tran delay trig v(pc) val=$&level rise=1 td=940n targ v(t2) val=$&level fall=1 td=940n
meas tran before find node when v(pc)=$&early rise=1 td=940n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=940n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end

* slice 3
let node = v(xq.xs3.sp)-v(xq.xs3.sn)
let common = (v(xq.xs3.sp)+v(xq.xs3.sn))/2
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=1090n
meas tran delay trig v(pc) val=$&level rise=1 td=1090n targ v(t3) val=$&level rise=1 td=1090n
meas tran before find node when v(pc)=$&early rise=1 td=1090n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=1090n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end
let strobe = 0
let delay = 1
let before = 0
meas tran strobe when v(pc)=$&early rise=1 td=1240n
meas tran delay trig v(pc) val=$&level rise=1 td=1240n targ v(t3) val=$&level fall=1 td=1240n
meas tran before find node when v(pc)=$&early rise=1 td=1240n
meas tran cmbefore find common when v(pc)=$&early rise=1 td=1240n
let later = strobe+7.5e-9
meas tran after find node at=$&later
meas tran cmafter find common at=$&later
if delay > tdec
  let tdec = delay
end
if abs(before) < odmin
  let odmin = abs(before)
end
if abs(after-before) > diffstep
  let diffstep = abs(after-before)
end
if abs(cmafter-cmbefore) > cmstep
  let cmstep = abs(cmafter-cmbefore)
end

* power
* the charge of the eight cycles after the first is spread over the real 781.25 ns period
meas tran charge integ i(vq) from=190n to=1390n
let power = supply*charge/(8*781.25e-9)

let tdec_ns = tdec*1e9
let overdrive_mv = odmin*1e3
let power_uw = power*1e6
let cmstep_mv = cmstep*1e3
let diffstep_mv = diffstep*1e3
echo "tdec_ns = $&tdec_ns"
echo "overdrive_min_mv = $&overdrive_mv"
echo "quantizer_power_uw = $&power_uw"
echo "strobe_cm_step_mv = $&cmstep_mv"
echo "strobe_diff_step_mv = $&diffstep_mv"
.endc

.end
