.subckt dac E0 E1 E2 E3 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VREFP VREFN p2d p2db VDD VSS

* element 0
XNinvert0 element0_b E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPinvert0 element0_b E0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable0pa high0p_b p2d enable0p_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable0pb enable0p_stack E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable0pa high0p_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable0pb high0p_b E0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable0na high0n_b p2d enable0n_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable0nb enable0n_stack element0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable0na high0n_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable0nb high0n_b element0_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect0na low0n p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect0nb low0n element0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect0na select0n_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect0nb low0n element0_b select0n_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect0pa low0p p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect0pb low0p E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect0pa select0p_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect0pb low0p E0 select0p_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPvrefp0p BP0 high0p_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn0p BP0 low0p VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold
XPvrefp0n BN0 high0n_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn0n BN0 low0n VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold

* element 1
XNinvert1 element1_b E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPinvert1 element1_b E1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable1pa high1p_b p2d enable1p_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable1pb enable1p_stack E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable1pa high1p_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable1pb high1p_b E1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable1na high1n_b p2d enable1n_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable1nb enable1n_stack element1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable1na high1n_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable1nb high1n_b element1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect1na low1n p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect1nb low1n element1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect1na select1n_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect1nb low1n element1_b select1n_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect1pa low1p p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect1pb low1p E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect1pa select1p_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect1pb low1p E1 select1p_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPvrefp1p BP1 high1p_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn1p BP1 low1p VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold
XPvrefp1n BN1 high1n_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn1n BN1 low1n VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold

* element 2
XNinvert2 element2_b E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPinvert2 element2_b E2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable2pa high2p_b p2d enable2p_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable2pb enable2p_stack E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable2pa high2p_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable2pb high2p_b E2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable2na high2n_b p2d enable2n_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable2nb enable2n_stack element2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable2na high2n_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable2nb high2n_b element2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect2na low2n p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect2nb low2n element2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect2na select2n_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect2nb low2n element2_b select2n_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect2pa low2p p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect2pb low2p E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect2pa select2p_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect2pb low2p E2 select2p_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPvrefp2p BP2 high2p_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn2p BP2 low2p VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold
XPvrefp2n BN2 high2n_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn2n BN2 low2n VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold

* element 3
XNinvert3 element3_b E3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPinvert3 element3_b E3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable3pa high3p_b p2d enable3p_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable3pb enable3p_stack E3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable3pa high3p_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable3pb high3p_b E3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNenable3na high3n_b p2d enable3n_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNenable3nb enable3n_stack element3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPenable3na high3n_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPenable3nb high3n_b element3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect3na low3n p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect3nb low3n element3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect3na select3n_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect3nb low3n element3_b select3n_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XNselect3pa low3p p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XNselect3pb low3p E3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, one switch gate of load
XPselect3pa select3p_stack p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPselect3pb low3p E3 select3p_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, one switch gate of load
XPvrefp3p BP3 high3p_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn3p BP3 low3p VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold
XPvrefp3n BN3 high3n_b VREFP VDD sg13_lv_pmos w=2.27u l=0.13u ng=1 as=0.7718p ad=0.7718p ps=5.22u pd=5.22u ; 2 kohm at VREFP, 0.87 V drive at ss_cold
XNvrefn3n BN3 low3n VREFN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u ; 2 kohm at VREFN, 0.87 V drive at ss_cold

.ends dac
