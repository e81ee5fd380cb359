.subckt ota2_core INP INN OUTP OUTN CTRL VBIAS VCM IB2 VDD VSS
* bias mirror
XMB IB2 IB2 VDD VDD sg13_lv_pmos w=1.1u l=1u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; diode for the 1 uA bias, gm/id 12, 1 unit finger
XMT tail IB2 VDD VDD sg13_lv_pmos w=2.2u l=1u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u ; tail 2 uA, gm/id 12, 2 unit fingers

* input pair
XM1 an INP tail tail sg13_lv_pmos w=3.38u l=1u ng=1 as=1.149p ad=1.149p ps=7.44u pd=7.44u ; gm/id 18, 1 uA, gm1 18 uS, own well for headroom
XM2 ap INN tail tail sg13_lv_pmos w=3.38u l=1u ng=1 as=1.149p ad=1.149p ps=7.44u pd=7.44u ; gm/id 18, 1 uA, gm1 18 uS, own well for headroom

* first stage loads
XM3 an cm VSS VSS sg13_lv_nmos w=0.59u l=2u ng=1 as=0.2006p ad=0.2006p ps=1.86u pd=1.86u ; gm/id 12, 1 uA, long for gain
XM4 ap cm VSS VSS sg13_lv_nmos w=0.59u l=2u ng=1 as=0.2006p ad=0.2006p ps=1.86u pd=1.86u ; gm/id 12, 1 uA, long for gain
* the loads are diodes for the common mode only, which sets the first stage level at the second stage gate bias
XRC1 an cm VSS rhigh w=0.5u l=676.47u b=0 ; 2 Mohm, near the load output resistance, gain against area
XRC2 ap cm VSS rhigh w=0.5u l=676.47u b=0 ; 2 Mohm, near the load output resistance, gain against area

* second stage
XM5 OUTP an VSS VSS sg13_lv_nmos w=3.92u l=4u ng=4 as=1.039p ad=0.7448p ps=8u pd=5.44u ; 4 fingers of 1 uA, gm2 48 uS for the hold phase, long for matching to the replica
XM6 OUTN ap VSS VSS sg13_lv_nmos w=3.92u l=4u ng=4 as=1.039p ad=0.7448p ps=8u pd=5.44u ; 4 fingers of 1 uA, gm2 48 uS for the hold phase, long for matching to the replica
XM7 OUTP CTRL VDD VDD sg13_lv_pmos w=4.4u l=1u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u ; 4 uA at CTRL equal to VBIAS, gm/id 12, 4 unit fingers
XM8 OUTN CTRL VDD VDD sg13_lv_pmos w=4.4u l=1u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u ; 4 uA at CTRL equal to VBIAS, gm/id 12, 4 unit fingers

* second-stage replica, VBIAS is the gate voltage that balances it with its drain on VCM
XR5 replica cm VSS VSS sg13_lv_nmos w=1.96u l=4u ng=2 as=0.6664p ad=0.3724p ps=5.28u pd=2.72u ; 2 fingers of XM5, gate at the mean of an and ap
XR7 replica VBIAS VDD VDD sg13_lv_pmos w=2.2u l=1u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u ; 2 unit fingers of XM7, 2 uA

* servo holding the replica drain on VCM
XSA sd replica servo VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; offset divided by the replica gain
XSB VBIAS VCM servo VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; offset divided by the replica gain
XSC sd sd VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror near the replica gate level
XSD VBIAS sd VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror near the replica gate level
XST servo cm VSS VSS sg13_lv_nmos w=0.59u l=4u ng=1 as=0.2006p ad=0.2006p ps=1.86u pd=1.86u ; 0.5 uA at the load current density
XCR VBIAS replica cap_cmim w=11.49u l=11.49u ; 200 fF miller, servo loop well inside the replica pole

* miller compensation
XRZ1 an zp VSS rppd w=0.5u l=155.69u b=0 ; 80.0 kohm, zero on the hold-phase output pole with the extracted quantizer's X2 load
XCC1 zp OUTP cap_cmim w=14.78u l=14.78u ; 0.33 pF, gbw 8.7 MHz, hold-phase margin 61.6 deg at ff_cold on the drawn load
XRZ2 ap zn VSS rppd w=0.5u l=155.69u b=0 ; 80.0 kohm, zero on the hold-phase output pole with the extracted quantizer's X2 load
XCC2 zn OUTN cap_cmim w=14.78u l=14.78u ; 0.33 pF, gbw 8.7 MHz, hold-phase margin 61.6 deg at ff_cold on the drawn load
.ends

.subckt ota2_cmfb OUTP OUTN CTRL VCM VBIAS p1 p1b p2 p2b VDD VSS
* continuous sense capacitors
XCSP CTRL OUTP cap_cmim w=5.72u l=5.72u ; 50 fF, about twice the CTRL gate load
XCSN CTRL OUTN cap_cmim w=5.72u l=5.72u ; 50 fF, about twice the CTRL gate load

* switched capacitors, charged to VBIAS - VCM in phase 1
XCWP wrp wlp cap_cmim w=5.72u l=5.72u ; 50 fF, equal to the sense capacitor for a fast start
XNREFP wlp p1 VCM VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPREFP wlp p1b VCM VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNBIASP wrp p1 VBIAS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPBIASP wrp p1b VBIAS VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNOUTP wlp p2 OUTP VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPOUTP wlp p2b OUTP VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNCTRLP wrp p2 CTRL VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPCTRLP wrp p2b CTRL VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate

XCWN wrn wln cap_cmim w=5.72u l=5.72u ; 50 fF, equal to the sense capacitor for a fast start
XNREFN wln p1 VCM VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPREFN wln p1b VCM VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNBIASN wrn p1 VBIAS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPBIASN wrn p1b VBIAS VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNOUTN wln p2 OUTN VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPOUTN wln p2b OUTN VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNCTRLN wrn p2 CTRL VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPCTRLN wrn p2b CTRL VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
.ends

.subckt ota2 INP INN OUTP OUTN VCM IB2 p1 p1b p2 p2b VDD VSS
XCORE INP INN OUTP OUTN ctrl vbias VCM IB2 VDD VSS ota2_core
XCMFB OUTP OUTN ctrl VCM vbias p1 p1b p2 p2b VDD VSS ota2_cmfb
.ends
