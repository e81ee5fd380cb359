.subckt summer UP UN X1P X1N X2P X2N VREFP VREFN GA GAB GB GBB VCM VCMI p1d p1db p2 p2b SP SN VDD VSS

* positive side
XC_UP SP plate_up cap_cmim w=5.11u l=5.11u ; Cu, 40 fF
XC_X1P1 SP plate_x1p cap_cmim w=5.11u l=5.11u ; 2Cu as two units
XC_X1P2 SP plate_x1p cap_cmim w=5.11u l=5.11u
XC_X2P SP plate_x2p cap_cmim w=5.11u l=5.11u ; Cu
XC_AP1 SP plate_ap cap_cmim w=1.77u l=1.77u ; Cu/4 as two Cu/8 units
XC_AP2 SP plate_ap cap_cmim w=1.77u l=1.77u
XC_BP SP plate_bp cap_cmim w=1.77u l=1.77u ; Cu/8, 5 fF

* input branch follows U until p1d falls
XN_TRACK_UP plate_up p1d UP VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 40 kohm with the pmos over 0.27 to 0.87 V at ss_cold, for little injection
XP_TRACK_UP plate_up p1db UP VDD sg13_lv_pmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; twice the nmos
XN_RESET_UP plate_up p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_UP plate_up p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos

* integrator branches held until p2 rises
XN_TRACK_X1P plate_x1p p2b X1P VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; 10 kohm with the pmos over 0.27 to 0.87 V at ss_cold
XP_TRACK_X1P plate_x1p p2 X1P VDD sg13_lv_pmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; twice the nmos
XN_RESET_X1P plate_x1p p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_X1P plate_x1p p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos
XN_TRACK_X2P plate_x2p p2b X2P VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; 10 kohm with the pmos over 0.27 to 0.87 V at ss_cold
XP_TRACK_X2P plate_x2p p2 X2P VDD sg13_lv_pmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; twice the nmos
XN_RESET_X2P plate_x2p p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_X2P plate_x2p p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos

* threshold branches
* each plate only ever sits on VREFP or VREFN, so one pmos and one nmos switch it, and the gate
* (p2 or p2b) sets which reference it tracks in phase 1
XP_AP plate_ap GA VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; 10 kohm at VREFP, ss_cold
XN_AP plate_ap GA VREFN VSS sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; 10 kohm at VREFN, ss_cold
XP_BP plate_bp GB VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as XP_AP
XN_BP plate_bp GB VREFN VSS sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; as XN_AP

* summing node reset
XN_TOP_P SP p2 VCMI VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 20 kohm at VCMI, ss_cold, 4 ns against Ctot

* negative side
XC_UN SN plate_un cap_cmim w=5.11u l=5.11u ; Cu, 40 fF
XC_X1N1 SN plate_x1n cap_cmim w=5.11u l=5.11u ; 2Cu as two units
XC_X1N2 SN plate_x1n cap_cmim w=5.11u l=5.11u
XC_X2N SN plate_x2n cap_cmim w=5.11u l=5.11u ; Cu
XC_AN1 SN plate_an cap_cmim w=1.77u l=1.77u ; Cu/4 as two Cu/8 units
XC_AN2 SN plate_an cap_cmim w=1.77u l=1.77u
XC_BN SN plate_bn cap_cmim w=1.77u l=1.77u ; Cu/8, 5 fF

* input branch follows U until p1d falls
XN_TRACK_UN plate_un p1d UN VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 40 kohm with the pmos over 0.27 to 0.87 V at ss_cold, for little injection
XP_TRACK_UN plate_un p1db UN VDD sg13_lv_pmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; twice the nmos
XN_RESET_UN plate_un p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_UN plate_un p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos

* integrator branches held until p2 rises
XN_TRACK_X1N plate_x1n p2b X1N VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; 10 kohm with the pmos over 0.27 to 0.87 V at ss_cold
XP_TRACK_X1N plate_x1n p2 X1N VDD sg13_lv_pmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; twice the nmos
XN_RESET_X1N plate_x1n p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_X1N plate_x1n p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos
XN_TRACK_X2N plate_x2n p2b X2N VSS sg13_lv_nmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; 10 kohm with the pmos over 0.27 to 0.87 V at ss_cold
XP_TRACK_X2N plate_x2n p2 X2N VDD sg13_lv_pmos w=5.63u l=0.13u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u ; twice the nmos
XN_RESET_X2N plate_x2n p2 VCM VSS sg13_lv_nmos w=1.41u l=0.13u ng=1 as=0.4794p ad=0.4794p ps=3.5u pd=3.5u ; 20 kohm with the pmos at VCM, ss_cold
XP_RESET_X2N plate_x2n p2b VCM VDD sg13_lv_pmos w=2.81u l=0.13u ng=1 as=0.9554p ad=0.9554p ps=6.3u pd=6.3u ; twice the nmos

* threshold branches, opposite polarity
XP_AN plate_an GAB VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as XP_AP
XN_AN plate_an GAB VREFN VSS sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; as XN_AP
XP_BN plate_bn GBB VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as XP_AP
XN_BN plate_bn GBB VREFN VSS sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; as XN_AP

* summing node reset
XN_TOP_N SN p2 VCMI VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 20 kohm at VCMI, ss_cold, 4 ns against Ctot
.ends summer
