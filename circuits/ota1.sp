.subckt ota1_core INP INN OUTP OUTN CTRL IB1 VDD VSS
* bias mirror
XMB IB1 IB1 VDD VDD sg13_lv_pmos w=1.1u l=1.0u ng=2 as=0.374p ad=0.209p ps=3.56u pd=1.86u ; diode for the 1 uA bias, gm/id 12, 2 unit fingers
XMT tail IB1 VDD VDD sg13_lv_pmos w=5.5u l=1.0u ng=10 as=1.21p ad=1.045p ps=11u pd=9.3u ; tail 5 uA, gm/id 12, 10 unit fingers

* input pair
XM1 an INP tail tail sg13_lv_pmos w=8.45u l=1.0u ng=1 as=2.873p ad=2.873p ps=17.58u pd=17.58u ; gm/id 18, 2.5 uA, gm1 45 uS, own well for headroom
XM2 ap INN tail tail sg13_lv_pmos w=8.45u l=1.0u ng=1 as=2.873p ad=2.873p ps=17.58u pd=17.58u ; gm/id 18, 2.5 uA, gm1 45 uS, own well for headroom

* first stage loads
XM3 an cm VSS VSS sg13_lv_nmos w=1.46u l=2.0u ng=1 as=0.4964p ad=0.4964p ps=3.6u pd=3.6u ; gm/id 12, 2.5 uA, long for gain
XM4 ap cm VSS VSS sg13_lv_nmos w=1.46u l=2.0u ng=1 as=0.4964p ad=0.4964p ps=3.6u pd=3.6u ; gm/id 12, 2.5 uA, long for gain
* the loads are diodes for the common mode only, which sets the first stage level at the second stage gate bias
XRC1 an cm VSS rhigh w=0.5u l=676.47u b=0 ; 2 Mohm, near the load output resistance, gain against area
XRC2 ap cm VSS rhigh w=0.5u l=676.47u b=0 ; 2 Mohm, near the load output resistance, gain against area

* second stage
XM5 OUTP an VSS VSS sg13_lv_nmos w=4.12u l=2.0u ng=3 as=0.9888p ad=0.9888p ps=6.933u pd=6.933u ; 3 fingers of XM3 narrowed for drain voltage, 7.5 uA, gm2 90 uS for the hold phase
XM6 OUTN ap VSS VSS sg13_lv_nmos w=4.12u l=2.0u ng=3 as=0.9888p ad=0.9888p ps=6.933u pd=6.933u ; 3 fingers of XM4 narrowed for drain voltage, 7.5 uA, gm2 90 uS for the hold phase
XM7 OUTP CTRL VDD VDD sg13_lv_pmos w=8.25u l=1.0u ng=15 as=1.65p ad=1.65p ps=14.8u pd=14.8u ; 7.5 uA at CTRL equal to the bias, gm/id 12, 15 unit fingers
XM8 OUTN CTRL VDD VDD sg13_lv_pmos w=8.25u l=1.0u ng=15 as=1.65p ad=1.65p ps=14.8u pd=14.8u ; 7.5 uA at CTRL equal to the bias, gm/id 12, 15 unit fingers

* miller compensation
XRZ1 an zp VSS rppd w=0.5u l=59.25u b=0 ; 30.4 kohm, zero on the hold-phase output pole
XCC1 zp OUTP cap_cmim w=18.2u l=18.2u ; 0.5 pF, gbw 14.3 MHz
XRZ2 ap zn VSS rppd w=0.5u l=59.25u b=0 ; 30.4 kohm, zero on the hold-phase output pole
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
XCORE INP INN OUTP OUTN ctrl IB1 VDD VSS ota1_core
XCMFB OUTP OUTN ctrl VCM IB1 p1 p1b p2 p2b VDD VSS ota1_cmfb
.ends
