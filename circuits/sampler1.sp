.subckt sampler1 INP INN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN VCMI p1r p1d p1db p2r VDD VSS

* input gates and unit capacitors, INP side
XNinp0 BP0 p1d INP VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinp0 BP0 p1db INP VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCp0 top_p BP0 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinp1 BP1 p1d INP VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinp1 BP1 p1db INP VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCp1 top_p BP1 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinp2 BP2 p1d INP VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinp2 BP2 p1db INP VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCp2 top_p BP2 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinp3 BP3 p1d INP VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinp3 BP3 p1db INP VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCp3 top_p BP3 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF

* input gates and unit capacitors, INN side
XNinn0 BN0 p1d INN VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinn0 BN0 p1db INN VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCn0 top_n BN0 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinn1 BN1 p1d INN VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinn1 BN1 p1db INN VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCn1 top_n BN1 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinn2 BN2 p1d INN VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinn2 BN2 p1db INN VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCn2 top_n BN2 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF
XNinn3 BN3 p1d INN VSS sg13_lv_nmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XPinn3 BN3 p1db INN VDD sg13_lv_pmos w=11.25u l=0.13u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u ; 5 kohm over 0.27 to 0.87 V at ss_cold
XCn3 top_n BN3 cap_cmim w=16.28u l=16.28u ; Cu1 = 400 fF

* top plates
XNsamplep top_p p1r VCMI VSS sg13_lv_nmos w=4.46u l=0.13u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; 1 kohm at VCMI, 0.79 V drive at ss_cold
XNtransferp top_p p2r SP VSS sg13_lv_nmos w=4.46u l=0.13u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; 1 kohm at VCMI, 0.79 V drive at ss_cold
XNsamplen top_n p1r VCMI VSS sg13_lv_nmos w=4.46u l=0.13u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; 1 kohm at VCMI, 0.79 V drive at ss_cold
XNtransfern top_n p2r SN VSS sg13_lv_nmos w=4.46u l=0.13u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u ; 1 kohm at VCMI, 0.79 V drive at ss_cold

.ends sampler1
