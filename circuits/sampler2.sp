.subckt sampler2 X1P X1N SP SN VCM VCMI p1 p1b p1d p1db p2 p2b VDD VSS

* X1P side
XNinp bottom_p p1d X1P VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.42 to 0.72 V at ss_cold
XPinp bottom_p p1db X1P VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.42 to 0.72 V at ss_cold
XNcmp bottom_p p2 VCM VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.55 to 0.66 V at ss_cold
XPcmp bottom_p p2b VCM VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.55 to 0.66 V at ss_cold
XCp top_p bottom_p cap_cmim w=16.28u l=16.28u ; Cs2 = 400 fF
XNsamplep top_p p1 VCMI VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u ; 2 kohm at VCMI, 0.79 V drive at ss_cold
XNtransferp top_p p2 SP VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u ; 2 kohm at VCMI, 0.79 V drive at ss_cold

* X1N side
XNinn bottom_n p1d X1N VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.42 to 0.72 V at ss_cold
XPinn bottom_n p1db X1N VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.42 to 0.72 V at ss_cold
XNcmn bottom_n p2 VCM VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.55 to 0.66 V at ss_cold
XPcmn bottom_n p2b VCM VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.55 to 0.66 V at ss_cold
XCn top_n bottom_n cap_cmim w=16.28u l=16.28u ; Cs2 = 400 fF
XNsamplen top_n p1 VCMI VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u ; 2 kohm at VCMI, 0.79 V drive at ss_cold
XNtransfern top_n p2 SN VSS sg13_lv_nmos w=2.23u l=0.13u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u ; 2 kohm at VCMI, 0.79 V drive at ss_cold

.ends sampler2
