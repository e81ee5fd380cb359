comparator decision time at 10 mV overdrive, one quantizer per slice under test

.param per=781.25n half=390.625n start=100n edge=1.5n
.param attenuation=0.23 overdrive=10m
.param step={overdrive/attenuation}

* supplies and references
VSUPPLY vdd 0 {vdd}
VREFPS vrefp_s 0 {vdd/2+0.3}
RREFP vrefp_s vrefp 100
CREFP vrefp 0 100p
VREFNS vrefn_s 0 {vdd/2-0.3}
RREFN vrefn_s vrefn 100
CREFN vrefn 0 100p
VCMS vcm_s 0 {vdd/2}
RCM vcm_s vcm 100
CCM vcm 0 100p
VCMIS vcmi_s 0 0.35
RCMI vcmi_s vcmi 100
CCMI vcmi 0 100p

* phases
* the run starts in phase 2 so that the operating point has every summing node driven
VP1D p1d_s 0 PULSE(0 {vdd} {start+3n} {edge} {edge} {half-edge} {per})
VP1DB p1db_s 0 PULSE({vdd} 0 {start+3n} {edge} {edge} {half-edge} {per})
VPC pc_s 0 PULSE(0 {vdd} {start+half+8n} {edge} {edge} {40n-edge} {per})
VPCB pcb_s 0 PULSE({vdd} 0 {start+half+8n} {edge} {edge} {40n-edge} {per})
VP2 p2_s 0 PULSE({vdd} 0 {start-8n} {edge} {edge} {half+36n-edge} {per})
VP2B p2b_s 0 PULSE(0 {vdd} {start-8n} {edge} {edge} {half+36n-edge} {per})
RP1D p1d_s p1d 100
RP1DB p1db_s p1db 100
RPC pc_s pc 100
RPCB pcb_s pcb 100
RP2 p2_s p2 100
RP2B p2b_s p2b 100

* integrator outputs at VCM through 5 kohm
RX1P0 vcm_s x1p0 5k
RX1N0 vcm_s x1n0 5k
RX2P0 vcm_s x2p0 5k
RX2N0 vcm_s x2n0 5k
RX1P1 vcm_s x1p1 5k
RX1N1 vcm_s x1n1 5k
RX2P1 vcm_s x2p1 5k
RX2N1 vcm_s x2n1 5k
RX1P2 vcm_s x1p2 5k
RX1N2 vcm_s x1n2 5k
RX2P2 vcm_s x2p2 5k
RX2N2 vcm_s x2n2 5k
RX1P3 vcm_s x1p3 5k
RX1N3 vcm_s x1n3 5k
RX2P3 vcm_s x2p3 5k
RX2N3 vcm_s x2n3 5k

* U below, above, then below the threshold of the slice under test
VU0 u0 0 PWL(0 {-0.45-step} 590.625n {-0.45-step} 592.625n {-0.45+step} 1371.88n {-0.45+step} 1373.88n {-0.45-step})
BUP0 up0_s 0 V=v(vcm_s)+0.5*v(u0)
BUN0 un0_s 0 V=v(vcm_s)-0.5*v(u0)
RUP0 up0_s up0 1k
RUN0 un0_s un0 1k
VU1 u1 0 PWL(0 {-0.15-step} 590.625n {-0.15-step} 592.625n {-0.15+step} 1371.88n {-0.15+step} 1373.88n {-0.15-step})
BUP1 up1_s 0 V=v(vcm_s)+0.5*v(u1)
BUN1 un1_s 0 V=v(vcm_s)-0.5*v(u1)
RUP1 up1_s up1 1k
RUN1 un1_s un1 1k
VU2 u2 0 PWL(0 {0.15-step} 590.625n {0.15-step} 592.625n {0.15+step} 1371.88n {0.15+step} 1373.88n {0.15-step})
BUP2 up2_s 0 V=v(vcm_s)+0.5*v(u2)
BUN2 un2_s 0 V=v(vcm_s)-0.5*v(u2)
RUP2 up2_s up2 1k
RUN2 un2_s un2 1k
VU3 u3 0 PWL(0 {0.45-step} 590.625n {0.45-step} 592.625n {0.45+step} 1371.88n {0.45+step} 1373.88n {0.45-step})
BUP3 up3_s 0 V=v(vcm_s)+0.5*v(u3)
BUN3 un3_s 0 V=v(vcm_s)-0.5*v(u3)
RUP3 up3_s up3 1k
RUN3 un3_s un3 1k

* quantizers, each on its own supply ammeter
VQ0 vdd vdd0 0
xq0 up0 un0 x1p0 x1n0 x2p0 x2n0 vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t00 t01 t02 t03 vdd0 0 quantizer
VQ1 vdd vdd1 0
xq1 up1 un1 x1p1 x1n1 x2p1 x2n1 vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t10 t11 t12 t13 vdd1 0 quantizer
VQ2 vdd vdd2 0
xq2 up2 un2 x1p2 x1n2 x2p2 x2n2 vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t20 t21 t22 t23 vdd2 0 quantizer
VQ3 vdd vdd3 0
xq3 up3 un3 x1p3 x1n3 x2p3 x2n3 vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t30 t31 t32 t33 vdd3 0 quantizer

* DAC switch inputs
CT00 t00 0 10f
CT01 t01 0 10f
CT02 t02 0 10f
CT03 t03 0 10f
CT10 t10 0 10f
CT11 t11 0 10f
CT12 t12 0 10f
CT13 t13 0 10f
CT20 t20 0 10f
CT21 t21 0 10f
CT22 t22 0 10f
CT23 t23 0 10f
CT30 t30 0 10f
CT31 t31 0 10f
CT32 t32 0 10f
CT33 t33 0 10f

.control
set num_threads=1
save vdd pc t00 t11 t22 t33 xq0.xs0.sp xq0.xs0.sn xq1.xs1.sp xq1.xs1.sn xq2.xs2.sp xq2.xs2.sn xq3.xs3.sp xq3.xs3.sn i(vq0) i(vq1) i(vq2) i(vq3)
tran 0.5n 2443.75n
let supply = v(vdd)[0]
let level = supply/2
let tdec = 0
let odmin = 1
let cmstep = 0
let diffstep = 0

* slice 0 delays and strobe steps
let node0 = v(xq0.xs0.sp)-v(xq0.xs0.sn)
let common0 = (v(xq0.xs0.sp)+v(xq0.xs0.sn))/2
meas tran trise0 trig v(pc) val=level rise=1 td=881.25n targ v(t00) val=level rise=1 td=881.25n
meas tran od10 find node0 at=1278.88n
meas tran cmafter10 find common0 at=1286.38n
meas tran cmbefore10 find common0 at=1278.88n
meas tran odafter10 find node0 at=1286.38n
if abs(cmafter10-cmbefore10) > cmstep
  let cmstep = abs(cmafter10-cmbefore10)
end
if abs(odafter10-od10) > diffstep
  let diffstep = abs(odafter10-od10)
end
if trise0 > tdec
  let tdec = trise0
end
if abs(od10) < odmin
  let odmin = abs(od10)
end
meas tran tfall0 trig v(pc) val=level rise=1 td=1662.5n targ v(t00) val=level fall=1 td=1662.5n
meas tran od20 find node0 at=2060.12n
meas tran cmafter20 find common0 at=2067.62n
meas tran cmbefore20 find common0 at=2060.12n
meas tran odafter20 find node0 at=2067.62n
if abs(cmafter20-cmbefore20) > cmstep
  let cmstep = abs(cmafter20-cmbefore20)
end
if abs(odafter20-od20) > diffstep
  let diffstep = abs(odafter20-od20)
end
if tfall0 > tdec
  let tdec = tfall0
end
if abs(od20) < odmin
  let odmin = abs(od20)
end

* slice 1 delays and strobe steps
let node1 = v(xq1.xs1.sp)-v(xq1.xs1.sn)
let common1 = (v(xq1.xs1.sp)+v(xq1.xs1.sn))/2
meas tran trise1 trig v(pc) val=level rise=1 td=881.25n targ v(t11) val=level rise=1 td=881.25n
meas tran od11 find node1 at=1278.88n
meas tran cmafter11 find common1 at=1286.38n
meas tran cmbefore11 find common1 at=1278.88n
meas tran odafter11 find node1 at=1286.38n
if abs(cmafter11-cmbefore11) > cmstep
  let cmstep = abs(cmafter11-cmbefore11)
end
if abs(odafter11-od11) > diffstep
  let diffstep = abs(odafter11-od11)
end
if trise1 > tdec
  let tdec = trise1
end
if abs(od11) < odmin
  let odmin = abs(od11)
end
meas tran tfall1 trig v(pc) val=level rise=1 td=1662.5n targ v(t11) val=level fall=1 td=1662.5n
meas tran od21 find node1 at=2060.12n
meas tran cmafter21 find common1 at=2067.62n
meas tran cmbefore21 find common1 at=2060.12n
meas tran odafter21 find node1 at=2067.62n
if abs(cmafter21-cmbefore21) > cmstep
  let cmstep = abs(cmafter21-cmbefore21)
end
if abs(odafter21-od21) > diffstep
  let diffstep = abs(odafter21-od21)
end
if tfall1 > tdec
  let tdec = tfall1
end
if abs(od21) < odmin
  let odmin = abs(od21)
end

* slice 2 delays and strobe steps
let node2 = v(xq2.xs2.sp)-v(xq2.xs2.sn)
let common2 = (v(xq2.xs2.sp)+v(xq2.xs2.sn))/2
meas tran trise2 trig v(pc) val=level rise=1 td=881.25n targ v(t22) val=level rise=1 td=881.25n
meas tran od12 find node2 at=1278.88n
meas tran cmafter12 find common2 at=1286.38n
meas tran cmbefore12 find common2 at=1278.88n
meas tran odafter12 find node2 at=1286.38n
if abs(cmafter12-cmbefore12) > cmstep
  let cmstep = abs(cmafter12-cmbefore12)
end
if abs(odafter12-od12) > diffstep
  let diffstep = abs(odafter12-od12)
end
if trise2 > tdec
  let tdec = trise2
end
if abs(od12) < odmin
  let odmin = abs(od12)
end
meas tran tfall2 trig v(pc) val=level rise=1 td=1662.5n targ v(t22) val=level fall=1 td=1662.5n
meas tran od22 find node2 at=2060.12n
meas tran cmafter22 find common2 at=2067.62n
meas tran cmbefore22 find common2 at=2060.12n
meas tran odafter22 find node2 at=2067.62n
if abs(cmafter22-cmbefore22) > cmstep
  let cmstep = abs(cmafter22-cmbefore22)
end
if abs(odafter22-od22) > diffstep
  let diffstep = abs(odafter22-od22)
end
if tfall2 > tdec
  let tdec = tfall2
end
if abs(od22) < odmin
  let odmin = abs(od22)
end

* slice 3 delays and strobe steps
let node3 = v(xq3.xs3.sp)-v(xq3.xs3.sn)
let common3 = (v(xq3.xs3.sp)+v(xq3.xs3.sn))/2
meas tran trise3 trig v(pc) val=level rise=1 td=881.25n targ v(t33) val=level rise=1 td=881.25n
meas tran od13 find node3 at=1278.88n
meas tran cmafter13 find common3 at=1286.38n
meas tran cmbefore13 find common3 at=1278.88n
meas tran odafter13 find node3 at=1286.38n
if abs(cmafter13-cmbefore13) > cmstep
  let cmstep = abs(cmafter13-cmbefore13)
end
if abs(odafter13-od13) > diffstep
  let diffstep = abs(odafter13-od13)
end
if trise3 > tdec
  let tdec = trise3
end
if abs(od13) < odmin
  let odmin = abs(od13)
end
meas tran tfall3 trig v(pc) val=level rise=1 td=1662.5n targ v(t33) val=level fall=1 td=1662.5n
meas tran od23 find node3 at=2060.12n
meas tran cmafter23 find common3 at=2067.62n
meas tran cmbefore23 find common3 at=2060.12n
meas tran odafter23 find node3 at=2067.62n
if abs(cmafter23-cmbefore23) > cmstep
  let cmstep = abs(cmafter23-cmbefore23)
end
if abs(odafter23-od23) > diffstep
  let diffstep = abs(odafter23-od23)
end
if tfall3 > tdec
  let tdec = tfall3
end
if abs(od23) < odmin
  let odmin = abs(od23)
end

* power over the last two cycles
meas tran supply0 avg i(vq0) from=881.25n to=2443.75n
meas tran supply1 avg i(vq1) from=881.25n to=2443.75n
meas tran supply2 avg i(vq2) from=881.25n to=2443.75n
meas tran supply3 avg i(vq3) from=881.25n to=2443.75n
let power = supply*(supply0+supply1+supply2+supply3)/4
let tdec_ns = tdec*1e9
let overdrive_mv = odmin*1e3
let power_uw = power*1e6
echo "tdec_ns = $&tdec_ns"
echo "overdrive_min_mv = $&overdrive_mv"
echo "quantizer_power_uw = $&power_uw"
let cmstep_mv = cmstep*1e3
let diffstep_mv = diffstep*1e3
echo "strobe_cm_step_mv = $&cmstep_mv"
echo "strobe_diff_step_mv = $&diffstep_mv"
.endc

.end
