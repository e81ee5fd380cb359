.subckt dac E0 E1 E2 E3 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VREFP VREFN p2d p2db VDD VSS

* each element selects its references on the middle nodes by its bit alone, and p2d only
* connects them to the plates, so the plates float outside p2d for the input sampler

* element 0
XNinvert0 element0_b E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, two selector gates of load
XPinvert0 element0_b E0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, two selector gates of load
XPvrefp0p middle0p element0_b VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn0p middle0p element0_b VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate0p BP0 p2d middle0p VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate0p BP0 p2db middle0p VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XPvrefp0n middle0n E0 VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn0n middle0n E0 VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate0n BN0 p2d middle0n VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate0n BN0 p2db middle0n VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold

* element 1
XNinvert1 element1_b E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, two selector gates of load
XPinvert1 element1_b E1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, two selector gates of load
XPvrefp1p middle1p element1_b VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn1p middle1p element1_b VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate1p BP1 p2d middle1p VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate1p BP1 p2db middle1p VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XPvrefp1n middle1n E1 VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn1n middle1n E1 VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate1n BN1 p2d middle1n VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate1n BN1 p2db middle1n VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold

* element 2
XNinvert2 element2_b E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, two selector gates of load
XPinvert2 element2_b E2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, two selector gates of load
XPvrefp2p middle2p element2_b VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn2p middle2p element2_b VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate2p BP2 p2d middle2p VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate2p BP2 p2db middle2p VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XPvrefp2n middle2n E2 VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn2n middle2n E2 VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate2n BN2 p2d middle2n VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate2n BN2 p2db middle2n VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold

* element 3
XNinvert3 element3_b E3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, two selector gates of load
XPinvert3 element3_b E3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, two selector gates of load
XPvrefp3p middle3p element3_b VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn3p middle3p element3_b VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate3p BP3 p2d middle3p VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate3p BP3 p2db middle3p VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XPvrefp3n middle3n E3 VREFP VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold
XNvrefn3n middle3n E3 VREFN VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XNplate3n BN3 p2d middle3n VSS sg13_lv_nmos w=1.91u l=0.13u ng=1 as=0.6494p ad=0.6494p ps=4.5u pd=4.5u ; 1 kohm at VREFN, half the plate path at ss_cold
XPplate3n BN3 p2db middle3n VDD sg13_lv_pmos w=4.53u l=0.13u ng=1 as=1.54p ad=1.54p ps=9.74u pd=9.74u ; 1 kohm at VREFP, half the plate path at ss_cold

.ends dac
