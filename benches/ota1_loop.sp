ota1 loop gain under its switched-capacitor load

.param vinj=1 iinj=0 coil=1e12 loops=1

* plain newton from zero stalls on the six loaded harnesses, and gmin stepping from the start
* reaches the same operating point about three times faster
.option noopiter

* one configuration of ota1 with its load, loop breaks at the input gates and at the cmfb output
.subckt ota1_harness VDD VDDLOAD VSS VCM VCMI VREFP VREFN IB1 USOURCE XSOURCE E0 E1 E2 E3
+ p1 p1b p1d p1db p2 p2b p2d p2db p1r p2r pc pcb rs rsb dm=0 cm=0
XCORE gn gp OUTP OUTN ctrlcore vbias VCM IB1 VDD VSS ota1_core
XCMFB OUTP OUTN ctrlcmfb VCM vbias p1 p1b p2 p2b VDD VSS ota1_cmfb

* differential probe, summing node to gate
Vdp sp gp dc 0 ac {0.5*dm*vinj}
Vdn sn gn dc 0 ac {-0.5*dm*vinj}
Idp 0 gp dc 0 ac {0.5*dm*iinj}
Idn 0 gn dc 0 ac {-0.5*dm*iinj}

* common-mode probe, cmfb to second stage gates
Vc ctrlcmfb ctrlcore dc 0 ac {cm*vinj}
Ic 0 ctrlcore dc 0 ac {cm*iinj}

* operating point of the floating nodes
* a nodeset is released before the final operating point, so nodes held only by capacitors
* drift to wherever gmin puts them; these 1 TH inductors pin them at dc and are open above 1 Hz
Lsp sp VCMI {coil}
Lsn sn VCMI {coil}
Lop OUTP VCM {coil}
Lon OUTN VCM {coil}
Lctrl ctrlcore vbias {coil}
* the comparator summing nodes float while p2 is low
Lq0p Xquantizer.xs0.sp VCMI {coil}
Lq0n Xquantizer.xs0.sn VCMI {coil}
Lq1p Xquantizer.xs1.sp VCMI {coil}
Lq1n Xquantizer.xs1.sn VCMI {coil}
Lq2p Xquantizer.xs2.sp VCMI {coil}
Lq2n Xquantizer.xs2.sn VCMI {coil}
Lq3p Xquantizer.xs3.sp VCMI {coil}
Lq3n Xquantizer.xs3.sn VCMI {coil}

* cf1, four units per side as in the top cell
XCFP0 sp OUTP cap_cmim w=16.28u l=16.28u
XCFP1 sp OUTP cap_cmim w=16.28u l=16.28u
XCFP2 sp OUTP cap_cmim w=16.28u l=16.28u
XCFP3 sp OUTP cap_cmim w=16.28u l=16.28u
XCFN0 sn OUTN cap_cmim w=16.28u l=16.28u
XCFN1 sn OUTN cap_cmim w=16.28u l=16.28u
XCFN2 sn OUTN cap_cmim w=16.28u l=16.28u
XCFN3 sn OUTN cap_cmim w=16.28u l=16.28u

* integrator reset switches of the top cell
XMRP sp rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMRN sn rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMSN OUTP rs OUTN VSS sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u
XMSP OUTP rsb OUTN VDD sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u

* input source, sampler1 and dac on the summing nodes
* the next-stage cells run from VDDLOAD, so that idd_ua stays the ota current alone
Rinp inp USOURCE 1k
Rinn inn USOURCE 1k
Xsampler1 inp inn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn VCMI p1r p1d p1db p2r VDDLOAD VSS sampler1
Xdac E0 E1 E2 E3 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 VREFP VREFN p2d p2db VDDLOAD VSS dac

* sampler2 and quantizer on the outputs
* the ota2 summing nodes are a virtual ground at vcmi
Xsampler2 OUTP OUTN VCMI VCMI VCM VCMI p1 p1b p1d p1db p2 p2b VDDLOAD VSS sampler2
Rx2p x2p XSOURCE 1k
Rx2n x2n XSOURCE 1k
Xquantizer inp inn OUTP OUTN x2p x2n VREFP VREFN VCM VCMI p1d p1db p2 p2b pc pcb t0 t1 t2 t3 VDDLOAD VSS quantizer

* estimated wire loads
Cwsp sp VSS 5f
Cwsn sn VSS 5f
Cwop OUTP VSS 15f
Cwon OUTN VSS 15f
Cwbp0 bp0 VSS 10f
Cwbp1 bp1 VSS 10f
Cwbp2 bp2 VSS 10f
Cwbp3 bp3 VSS 10f
Cwbn0 bn0 VSS 10f
Cwbn1 bn1 VSS 10f
Cwbn2 bn2 VSS 10f
Cwbn3 bn3 VSS 10f
.ends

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
Vrefp vrefpsource 0 {vdd/2+0.3}
Rrefp vrefpsource vrefp 100
Crefp vrefp 0 100p
Vrefn vrefnsource 0 {vdd/2-0.3}
Rrefn vrefnsource vrefn 100
Crefn vrefn 0 100p

* the loop harnesses are left out of the start-up transient, where their static loads
* would only multiply the run time
.if (loops == 1)

* bias sinks
Ibhold ibhold 0 1u
Ibint ibint 0 1u
Ibholdcm ibholdcm 0 1u
Ibintcm ibintcm 0 1u
Ibrst1 ibrst1 0 1u
Ibrst2 ibrst2 0 1u

* input and second integrator levels for the quantizer
Vusource usource 0 {vdd/2}
Vxsource xsource 0 {vdd/2}

* configurations, gate levels held static, element code 1100
*       VDD     VDDLOAD VSS VCM VCMI VREFP VREFN IB1      USOURCE XSOURCE E0  E1  E2 E3 p1  p1b p1d p1db p2  p2b p2d p2db p1r p2r pc pcb rs  rsb
Vidd vdd vddhold 0
Xhold   vddhold vdd     0   vcm vcmi vrefp vrefn ibhold   usource xsource vdd vdd 0  0  vdd 0   vdd 0    0   vdd 0   vdd  vdd 0   0  vdd 0   vdd ota1_harness dm=1
Xholdcm vdd     vdd     0   vcm vcmi vrefp vrefn ibholdcm usource xsource vdd vdd 0  0  vdd 0   vdd 0    0   vdd 0   vdd  vdd 0   0  vdd 0   vdd ota1_harness cm=1
Xint    vdd     vdd     0   vcm vcmi vrefp vrefn ibint    usource xsource vdd vdd 0  0  0   vdd 0   vdd  vdd 0   vdd 0    0   vdd 0  vdd 0   vdd ota1_harness dm=1
Xintcm  vdd     vdd     0   vcm vcmi vrefp vrefn ibintcm  usource xsource vdd vdd 0  0  0   vdd 0   vdd  vdd 0   vdd 0    0   vdd 0  vdd 0   vdd ota1_harness cm=1
* under reset the outputs are shorted, so there is no differential loop to measure
Xrst1   vdd     vdd     0   vcm vcmi vrefp vrefn ibrst1   usource xsource vdd vdd 0  0  vdd 0   vdd 0    0   vdd 0   vdd  vdd 0   0  vdd vdd 0   ota1_harness cm=1
Xrst2   vdd     vdd     0   vcm vcmi vrefp vrefn ibrst2   usource xsource vdd vdd 0  0  0   vdd 0   vdd  vdd 0   vdd 0    vdd 0   0  vdd vdd 0   ota1_harness cm=1

* operating point hints for the harnesses, without which ngspice fails to converge at ss_cold
.nodeset v(xhold.xcore.an)=0.4 v(xhold.xcore.ap)=0.4 v(xhold.xcore.cm)=0.4 v(xhold.xcore.tail)=0.85
.nodeset v(xint.xcore.an)=0.4 v(xint.xcore.ap)=0.4 v(xint.xcore.cm)=0.4 v(xint.xcore.tail)=0.85
.nodeset v(xholdcm.xcore.an)=0.4 v(xholdcm.xcore.ap)=0.4 v(xholdcm.xcore.cm)=0.4 v(xholdcm.xcore.tail)=0.85
.nodeset v(xintcm.xcore.an)=0.4 v(xintcm.xcore.ap)=0.4 v(xintcm.xcore.cm)=0.4 v(xintcm.xcore.tail)=0.85
.nodeset v(xrst1.xcore.an)=0.4 v(xrst1.xcore.ap)=0.4 v(xrst1.xcore.cm)=0.4 v(xrst1.xcore.tail)=0.85
.nodeset v(xrst2.xcore.an)=0.4 v(xrst2.xcore.ap)=0.4 v(xrst2.xcore.cm)=0.4 v(xrst2.xcore.tail)=0.85
.nodeset v(ibhold)=0.6 v(ibint)=0.6 v(ibholdcm)=0.6 v(ibintcm)=0.6 v(ibrst1)=0.6 v(ibrst2)=0.6
* the quantizer latches are bistable with both inputs low, and without a start they settle
* metastable and the operating point takes several times longer; the latch nets are named as
* in the extracted quantizer (xs0_xsr_q), since signoff renames only the inner nets one level
* below the quantizer (xs0.sp becomes xs0_sp) and a nodeset on a missing net stops the run
.nodeset v(xhold.xquantizer.xs0_xsr_q)={vdd} v(xhold.xquantizer.xs0_xsr_qb)=0 v(xhold.xquantizer.xs1_xsr_q)={vdd} v(xhold.xquantizer.xs1_xsr_qb)=0 v(xhold.xquantizer.xs2_xsr_q)={vdd} v(xhold.xquantizer.xs2_xsr_qb)=0 v(xhold.xquantizer.xs3_xsr_q)={vdd} v(xhold.xquantizer.xs3_xsr_qb)=0
.nodeset v(xholdcm.xquantizer.xs0_xsr_q)={vdd} v(xholdcm.xquantizer.xs0_xsr_qb)=0 v(xholdcm.xquantizer.xs1_xsr_q)={vdd} v(xholdcm.xquantizer.xs1_xsr_qb)=0 v(xholdcm.xquantizer.xs2_xsr_q)={vdd} v(xholdcm.xquantizer.xs2_xsr_qb)=0 v(xholdcm.xquantizer.xs3_xsr_q)={vdd} v(xholdcm.xquantizer.xs3_xsr_qb)=0
.nodeset v(xint.xquantizer.xs0_xsr_q)={vdd} v(xint.xquantizer.xs0_xsr_qb)=0 v(xint.xquantizer.xs1_xsr_q)={vdd} v(xint.xquantizer.xs1_xsr_qb)=0 v(xint.xquantizer.xs2_xsr_q)={vdd} v(xint.xquantizer.xs2_xsr_qb)=0 v(xint.xquantizer.xs3_xsr_q)={vdd} v(xint.xquantizer.xs3_xsr_qb)=0
.nodeset v(xintcm.xquantizer.xs0_xsr_q)={vdd} v(xintcm.xquantizer.xs0_xsr_qb)=0 v(xintcm.xquantizer.xs1_xsr_q)={vdd} v(xintcm.xquantizer.xs1_xsr_qb)=0 v(xintcm.xquantizer.xs2_xsr_q)={vdd} v(xintcm.xquantizer.xs2_xsr_qb)=0 v(xintcm.xquantizer.xs3_xsr_q)={vdd} v(xintcm.xquantizer.xs3_xsr_qb)=0
.nodeset v(xrst1.xquantizer.xs0_xsr_q)={vdd} v(xrst1.xquantizer.xs0_xsr_qb)=0 v(xrst1.xquantizer.xs1_xsr_q)={vdd} v(xrst1.xquantizer.xs1_xsr_qb)=0 v(xrst1.xquantizer.xs2_xsr_q)={vdd} v(xrst1.xquantizer.xs2_xsr_qb)=0 v(xrst1.xquantizer.xs3_xsr_q)={vdd} v(xrst1.xquantizer.xs3_xsr_qb)=0
.nodeset v(xrst2.xquantizer.xs0_xsr_q)={vdd} v(xrst2.xquantizer.xs0_xsr_qb)=0 v(xrst2.xquantizer.xs1_xsr_q)={vdd} v(xrst2.xquantizer.xs1_xsr_qb)=0 v(xrst2.xquantizer.xs2_xsr_q)={vdd} v(xrst2.xquantizer.xs2_xsr_qb)=0 v(xrst2.xquantizer.xs3_xsr_q)={vdd} v(xrst2.xquantizer.xs3_xsr_qb)=0
.endif

* start-up under reset, wrapper as in the top cell, supply ramp and running phases
* the unpowered copy has no operating point of its own and sent every .op of the loops to
* the transient fallback, so it exists only in the start-up run, which starts from zero
.if (loops == 0)
Vramp vrampsource 0 pwl(0 0 1u {vdd})
Rramp vrampsource vddramp 1
Cramp vddramp 0 1n
Vp1 p1source 0 pulse(0 {vdd} 0 1n 1n 380n 781.25n)
Vp1b p1bsource 0 pulse({vdd} 0 0 1n 1n 380n 781.25n)
Vp2 p2source 0 pulse(0 {vdd} 390.625n 1n 1n 380n 781.25n)
Vp2b p2bsource 0 pulse({vdd} 0 390.625n 1n 1n 380n 781.25n)
Rp1 p1source p1 100
Rp1b p1bsource p1b 100
Rp2 p2source p2 100
Rp2b p2bsource p2b 100
Ibstart ibstart 0 1u
Xstart startn startp startoutp startoutn vcm ibstart p1 p1b p2 p2b vddramp 0 ota1
XCFSP startp startoutp cap_cmim w=32.6u l=32.6u
XCFSN startn startoutn cap_cmim w=32.6u l=32.6u
XMRSP startp vddramp vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMRSN startn vddramp vcmi 0 sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XMSSN startoutp vddramp startoutn 0 sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u
XMSSP startoutp 0 startoutn vddramp sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u
.endif

.control
set num_threads=1
op
let idd_ua = i(vidd)*1e6
echo "idd_ua = $&idd_ua"
let hold_tail_v = v(xhold.xcore.tail)
let hold_an_v = v(xhold.xcore.an)
let hold_ap_v = v(xhold.xcore.ap)
let hold_ctrl_v = v(xhold.ctrlcore)
let hold_vbias_v = v(xhold.vbias)
let int_tail_v = v(xint.xcore.tail)
let int_ctrl_v = v(xint.ctrlcore)
let rst_tail_v = v(xrst1.xcore.tail)
let rst_ctrl_v = v(xrst1.ctrlcore)
echo "hold_tail_v = $&hold_tail_v"
echo "hold_an_v = $&hold_an_v"
echo "hold_ap_v = $&hold_ap_v"
echo "hold_ctrl_v = $&hold_ctrl_v"
echo "hold_vbias_v = $&hold_vbias_v"
echo "int_tail_v = $&int_tail_v"
echo "int_ctrl_v = $&int_ctrl_v"
echo "rst_tail_v = $&rst_tail_v"
echo "rst_ctrl_v = $&rst_ctrl_v"

* start-up: output common mode against vcm in the tenth cycle
* the dc inductors are shorted for the transient, where at 1 TH they stall the time step
alterparam coil=1e-9
alterparam loops=0
reset
tran 10n 8.03125u uic
let stop = time[length(time)-1]
if stop < 8e-6
  echo "startup_cm_mv = 999"
else
  let startcm = (v(startoutp)+v(startoutn))/2-v(vcm)
  let startsum = (v(startp)+v(startn))/2
  meas tran start_cm avg startcm from=7.25u to=8.03125u
  meas tran start_sum avg startsum from=7.25u to=8.03125u
  let startup_cm_mv = 1000*start_cm
  echo "startup_cm_mv = $&startup_cm_mv"
  echo "startup_sum_v = $&start_sum"
end

* double injection at the break, voltage then current
alterparam coil=1e12
alterparam loops=1
reset
ac dec 12 10 1g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 12 10 1g

* differential loops
let tv = -(ac1.v(xhold.sp)-ac1.v(xhold.sn))/(ac1.v(xhold.gp)-ac1.v(xhold.gn))
let ir = i(v.xhold.vdp)-i(v.xhold.vdn)
let ti = -ir/(1+ir)
let t_hold = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(xint.sp)-ac1.v(xint.sn))/(ac1.v(xint.gp)-ac1.v(xint.gn))
let ir = i(v.xint.vdp)-i(v.xint.vdn)
let ti = -ir/(1+ir)
let t_int = (tv*ti-1)/(tv+ti+2)
let open_loop = (ac1.v(xint.outp)-ac1.v(xint.outn))/(ac1.v(xint.gn)-ac1.v(xint.gp))

* common-mode loops
let tv = -ac1.v(xholdcm.ctrlcmfb)/ac1.v(xholdcm.ctrlcore)
let ir = i(v.xholdcm.vc)
let ti = -ir/(1+ir)
let t_holdcm = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(xintcm.ctrlcmfb)/ac1.v(xintcm.ctrlcore)
let ir = i(v.xintcm.vc)
let ti = -ir/(1+ir)
let t_intcm = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(xrst1.ctrlcmfb)/ac1.v(xrst1.ctrlcore)
let ir = i(v.xrst1.vc)
let ti = -ir/(1+ir)
let t_rst1 = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(xrst2.ctrlcmfb)/ac1.v(xrst2.ctrlcore)
let ir = i(v.xrst2.vc)
let ti = -ir/(1+ir)
let t_rst2 = (tv*ti-1)/(tv+ti+2)

* margins at the unity crossing
let mag_hold = db(t_hold)
let mag_int = db(t_int)
let mag_holdcm = db(t_holdcm)
let mag_intcm = db(t_intcm)
let mag_rst1 = db(t_rst1)
let mag_rst2 = db(t_rst2)
let phase_hold = 180 + cph(t_hold)*180/pi
let phase_int = 180 + cph(t_int)*180/pi
let phase_holdcm = 180 + cph(t_holdcm)*180/pi
let phase_intcm = 180 + cph(t_intcm)*180/pi
let phase_rst1 = 180 + cph(t_rst1)*180/pi
let phase_rst2 = 180 + cph(t_rst2)*180/pi
let gain = db(open_loop)
meas ac ugf_hold when mag_hold=0 fall=last
meas ac ugf_int when mag_int=0 fall=last
meas ac ugf_holdcm when mag_holdcm=0 fall=last
meas ac ugf_intcm when mag_intcm=0 fall=last
meas ac ugf_rst1 when mag_rst1=0 fall=last
meas ac ugf_rst2 when mag_rst2=0 fall=last
meas ac pm_hold_deg find phase_hold at=ugf_hold
meas ac pm_int_deg find phase_int at=ugf_int
meas ac cm_pm_hold_deg find phase_holdcm at=ugf_holdcm
meas ac cm_pm_int_deg find phase_intcm at=ugf_intcm
meas ac cm_pm_rst1 find phase_rst1 at=ugf_rst1
meas ac cm_pm_rst2 find phase_rst2 at=ugf_rst2
meas ac gain_db find gain at=10
wrdata ota1_loop.dat mag_hold phase_hold mag_int phase_int mag_holdcm phase_holdcm

let cm_pm_rst_deg = min(cm_pm_rst1, cm_pm_rst2)
let pm_deg = min(pm_hold_deg, pm_int_deg)
let cm_pm_deg = min(min(cm_pm_hold_deg, cm_pm_int_deg), cm_pm_rst_deg)
let ugf_mhz = ugf_int/1e6
let ugf_hold_mhz = ugf_hold/1e6
let cm_ugf_hold_mhz = ugf_holdcm/1e6
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "cm_pm_int_deg = $&cm_pm_int_deg"
echo "cm_pm_rst_deg = $&cm_pm_rst_deg"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "cm_ugf_hold_mhz = $&cm_ugf_hold_mhz"

.endc

.end
