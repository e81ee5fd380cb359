Inumo block simulation: ota1 input-referred noise from 20 Hz to 10 kHz

* an estimate from .noise on the ota, open loop at ac, flicker included, referred to its
* differential input; run through inumo/blocks.py with the corner header and the leaf cells ahead of this deck

* supply, references and bias sinks
Vsupply vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 0.35
Ib1 ib1 0 1u
Ib2 ib2 0 1u

* phase 1, cmfb capacitors on vcm and the bias
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

* dc servo: the differential output, low-passed by 1 TH and 1 F, sets the gates, so each ota's
* own offset is held at its input and a mismatch sample cannot drive the output into a rail
Bdm1 dm1 0 v=v(outp1)-v(outn1)
Ldm1 dm1 dmf1 1e12
Cdm1 dmf1 0 1
Bgp1 bias_p1 0 v=v(vcmi)-v(dmf1)/2
Bgn1 gn1 0 v=v(vcmi)+v(dmf1)/2
Vin1 gp1 bias_p1 dc 0 ac 1
Xota1 gp1 gn1 outp1 outn1 vcm ib1 p1 p1b p2 p2b vdd 0 ota1

Bdm2 dm2 0 v=v(outp2)-v(outn2)
Ldm2 dm2 dmf2 1e12
Cdm2 dmf2 0 1
Bgp2 bias_p2 0 v=v(vcmi)-v(dmf2)/2
Bgn2 gn2 0 v=v(vcmi)+v(dmf2)/2
Vin2 gp2 bias_p2 dc 0 ac 1
Xota2 gp2 gn2 outp2 outn2 vcm ib2 p1 p1b p2 p2b vdd 0 ota2

* operating point
* the static cmfb leaves the outputs and ctrl without a dc path, so 1 Gohm resistors give them one
Rop1 outp1 vcm 1g noisy=0
Ron1 outn1 vcm 1g noisy=0
Rc1 xota1.ctrl xota1.vbias 1g noisy=0
Rop2 outp2 vcm 1g noisy=0
Ron2 outn2 vcm 1g noisy=0
Rc2 xota2.ctrl xota2.vbias 1g noisy=0

.control
set num_threads=1
* klu gives wrong .noise results
option sparse
noise v(outp1,outn1) vin1 dec 50 20 10k
setplot noise2
let ota1_noise_v2 = inoise_total^2
echo "ota1_noise_v2 = $&ota1_noise_v2"
.endc

.end
