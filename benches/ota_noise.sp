ota1 and ota2 input-referred noise in the signal band

* each figure is an estimate from .noise on the open-loop ota, referred to its differential
* input and integrated from 20 Hz to 10 kHz, flicker included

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

* ota1
Vin1 gp1 vcmi dc 0 ac 1
Vref1 gn1 vcmi 0
Xota1 gp1 gn1 outp1 outn1 vcm ib1 p1 p1b p2 p2b vdd 0 ota1

* ota2
Vin2 gp2 vcmi dc 0 ac 1
Vref2 gn2 vcmi 0
Xota2 gp2 gn2 outp2 outn2 vcm ib2 p1 p1b p2 p2b vdd 0 ota2

* operating point
* the static cmfb leaves the outputs and ctrl without a dc path, so noiseless 1 Gohm resistors
* give them one. Inductors in their place resonate with the cmfb capacitors inside the band.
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
op
let tail1 = v(xota1.xcore.tail)
let tail2 = v(xota2.xcore.tail)
echo "ota1_tail_v = $&tail1"
echo "ota2_tail_v = $&tail2"

noise v(outp1,outn1) vin1 dec 50 20 10k
setplot noise2
let ota1_noise_v2 = inoise_total^2
echo "ota1_noise_v2 = $&ota1_noise_v2"

noise v(outp2,outn2) vin2 dec 50 20 10k
setplot noise4
let ota2_noise_v2 = inoise_total^2
echo "ota2_noise_v2 = $&ota2_noise_v2"
.endc

.end
