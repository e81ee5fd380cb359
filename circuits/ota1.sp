.subckt ota1_core INP INN OUTP OUTN CTRL VBIAS VCM IB1 VDD VSS
* bias mirror
XMB IB1 IB1 VDD VDD sg13_lv_pmos w=1.1u l=1u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u ; diode for the 1 uA bias, gm/id 12, 2 unit fingers
XMT tail IB1 VDD VDD sg13_lv_pmos w=5.5u l=1u ng=10 as=1.21p ad=1.045p ps=11u pd=9.3u ; tail 5 uA, gm/id 12, 10 unit fingers

* input pair
XM1 an INP tail tail sg13_lv_pmos w=25.3u l=3u ng=4 as=6.705p ad=4.807p ps=40.07u pd=26.82u ; gm/id 18, 2.5 uA, gm1 45 uS, long for flicker noise
XM2 ap INN tail tail sg13_lv_pmos w=25.3u l=3u ng=4 as=6.705p ad=4.807p ps=40.07u pd=26.82u ; gm/id 18, 2.5 uA, gm1 45 uS, long for flicker noise

* first stage loads
XM3 an cm VSS VSS sg13_lv_nmos w=4.27u l=6u ng=1 as=1.452p ad=1.452p ps=9.22u pd=9.22u ; gm/id 12, 2.5 uA, long for flicker noise and gain
XM4 ap cm VSS VSS sg13_lv_nmos w=4.27u l=6u ng=1 as=1.452p ad=1.452p ps=9.22u pd=9.22u ; gm/id 12, 2.5 uA, long for flicker noise and gain
* the loads are diodes for the common mode only, which sets the first stage level at the second stage gate bias
* at 1 Mohm the cm node held part of a slewing step's common mode to the phase end, up to 4 mV at ss_cold
XRC1 an cm VSS rhigh w=0.5u l=84.56u b=0 ; 250 kohm, cm node settles within a phase after slewing
XRC2 ap cm VSS rhigh w=0.5u l=84.56u b=0 ; 250 kohm, cm node settles within a phase after slewing

* second stage
XM5 OUTP an VSS VSS sg13_lv_nmos w=5.64u l=2u ng=3 as=1.354p ad=1.354p ps=8.96u pd=8.96u ; 3 fingers of 2.5 uA, gm2 90 uS for the hold phase
XM6 OUTN ap VSS VSS sg13_lv_nmos w=5.64u l=2u ng=3 as=1.354p ad=1.354p ps=8.96u pd=8.96u ; 3 fingers of 2.5 uA, gm2 90 uS for the hold phase
XM7 OUTP CTRL VDD VDD sg13_lv_pmos w=8.25u l=1u ng=15 as=1.65p ad=1.65p ps=14.8u pd=14.8u ; 7.5 uA at CTRL equal to VBIAS, gm/id 12, 15 unit fingers
XM8 OUTN CTRL VDD VDD sg13_lv_pmos w=8.25u l=1u ng=15 as=1.65p ad=1.65p ps=14.8u pd=14.8u ; 7.5 uA at CTRL equal to VBIAS, gm/id 12, 15 unit fingers

* second-stage replica, VBIAS is the gate voltage that balances it with its drain on VCM
XR5 replica cm VSS VSS sg13_lv_nmos w=1.88u l=2u ng=1 as=0.6392p ad=0.6392p ps=4.44u pd=4.44u ; one finger of XM5, gate at the mean of an and ap
XR7 replica VBIAS VDD VDD sg13_lv_pmos w=2.75u l=1u ng=5 as=0.605p ad=0.605p ps=5.5u pd=5.5u ; 5 unit fingers of XM7, 2.5 uA

* servo holding the replica drain on VCM
XSA sd replica servo VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; offset divided by the replica gain
XSB VBIAS VCM servo VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; offset divided by the replica gain
XSC sd sd VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror near the replica gate level
XSD VBIAS sd VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror near the replica gate level
XST servo cm VSS VSS sg13_lv_nmos w=0.85u l=6u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u ; 0.5 uA at the load current density
XCR VBIAS replica cap_cmim w=11.49u l=11.49u ; 200 fF miller, servo loop well inside the replica pole

* miller compensation
XRZ1 an zp VSS rppd w=0.5u l=97.31u b=0 ; 50.0 kohm, zero on the hold-phase output pole with the extracted quantizer's X1 load
XCC1 zp OUTP cap_cmim w=18.2u l=18.2u ; 0.5 pF, gbw 14.3 MHz
XRZ2 ap zn VSS rppd w=0.5u l=97.31u b=0 ; 50.0 kohm, zero on the hold-phase output pole with the extracted quantizer's X1 load
XCC2 zn OUTN cap_cmim w=18.2u l=18.2u ; 0.5 pF, gbw 14.3 MHz
.ends

.subckt ota1_cmfb OUTP OUTN CTRL VCM VBIAS p1 p1b p2 p2b VDD VSS
* continuous sense capacitors
XCSP CTRL OUTP cap_cmim w=8.11u l=8.11u ; 100 fF, about twice the CTRL gate load
XCSN CTRL OUTN cap_cmim w=8.11u l=8.11u ; 100 fF, about twice the CTRL gate load

* switched capacitors, charged to VBIAS - VCM in phase 1
XCWP wrp wlp cap_cmim w=8.11u l=8.11u ; 100 fF, equal to the sense capacitor for a fast start
XNREFP wlp p1 VCM VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPREFP wlp p1b VCM VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNBIASP wrp p1 VBIAS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPBIASP wrp p1b VBIAS VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNOUTP wlp p2 OUTP VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPOUTP wlp p2b OUTP VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNCTRLP wrp p2 CTRL VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPCTRLP wrp p2b CTRL VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate

XCWN wrn wln cap_cmim w=8.11u l=8.11u ; 100 fF, equal to the sense capacitor for a fast start
XNREFN wln p1 VCM VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPREFN wln p1b VCM VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNBIASN wrn p1 VBIAS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPBIASN wrn p1b VBIAS VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNOUTN wln p2 OUTN VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPOUTN wln p2b OUTN VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
XNCTRLN wrn p2 CTRL VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 as=0.0952p ad=0.0952p ps=1.24u pd=1.24u ; 100 kohm transmission gate
XPCTRLN wrn p2b CTRL VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u ; 100 kohm transmission gate
.ends

.subckt ota1 INP INN OUTP OUTN VCM IB1 p1 p1b p2 p2b VDD VSS
XCORE INP INN OUTP OUTN ctrl vbias VCM IB1 VDD VSS ota1_core
XCMFB OUTP OUTN ctrl VCM vbias p1 p1b p2 p2b VDD VSS ota1_cmfb
.ends
