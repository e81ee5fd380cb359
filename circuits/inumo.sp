* inumo: second-order five-level feedforward modulator, top level

.subckt inumo INP INN VREFP VREFN VCM VCMI IB1 IB2 CLK RST D0 D1 D2 D3 E0 E1 E2 E3 VDD VSS

* phases
Xclock CLK RST p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb VDD VSS clockgen

* first integrator
Xsampler1 INP INN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 S1P S1N VCMI p1r p1d p1db p2r VDD VSS sampler1
Xdac E0 E1 E2 E3 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VREFP VREFN p2d p2db VDD VSS dac ; element bits from the dwa logic beside the analog top level
Xota1 S1N S1P X1P X1N VCM IB1 p1 p1b p2 p2b VDD VSS ota1
* cf1 is four units equal to cu1, so a1 = 4 cu1 / cf1 = 1 tracks without a ratio error
XCf1p0 S1P X1P cap_cmim w=16.28u l=16.28u
XCf1p1 S1P X1P cap_cmim w=16.28u l=16.28u
XCf1p2 S1P X1P cap_cmim w=16.28u l=16.28u
XCf1p3 S1P X1P cap_cmim w=16.28u l=16.28u
XCf1n0 S1N X1N cap_cmim w=16.28u l=16.28u
XCf1n1 S1N X1N cap_cmim w=16.28u l=16.28u
XCf1n2 S1N X1N cap_cmim w=16.28u l=16.28u
XCf1n3 S1N X1N cap_cmim w=16.28u l=16.28u

* second integrator
Xsampler2 X1P X1N S2P S2N VCM VCMI p1 p1b p1d p1db p2 p2b VDD VSS sampler2
Xota2 S2N S2P X2P X2N VCM IB2 p1 p1b p2 p2b VDD VSS ota2
XCf2p S2P X2P cap_cmim w=16.28u l=16.28u ; a2 = cs2 / cf2 = 1
XCf2n S2N X2N cap_cmim w=16.28u l=16.28u

* quantizer, feedforward of u, x1 and x2 at the comparator inputs
Xquantizer INP INN X1P X1N X2P X2N VREFP VREFN VCM VCMI p1d p1db p2 p2b pc pcb D0 D1 D2 D3 VDD VSS quantizer

* integrator reset
* the summing nodes go to vcmi and the outputs are shorted, so the pmos pairs keep
* their headroom at 1.14 V and cf leaves reset holding vcm - vcmi with no differential charge
XMr1p S1P rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u ; 2 kohm at vcmi, ss_cold
XMr1n S1N rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u ; 2 kohm at vcmi, ss_cold
XMr2p S2P rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u ; 2 kohm at vcmi, ss_cold
XMr2n S2N rs VCMI VSS sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u ; 2 kohm at vcmi, ss_cold
XMs1n X1P rs X1N VSS sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u ; tg 2 kohm at vcm, ss_cold
XMs1p X1P rsb X1N VDD sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u ; tg 2 kohm at vcm, ss_cold
XMs2n X2P rs X2N VSS sg13_lv_nmos w=14.07u l=0.13u ng=4 as=3.729p ad=2.673p ps=23.23u pd=15.59u ; tg 2 kohm at vcm, ss_cold
XMs2p X2P rsb X2N VDD sg13_lv_pmos w=28.14u l=0.13u ng=8 as=6.402p ad=5.347p ps=38.81u pd=31.18u ; tg 2 kohm at vcm, ss_cold

* estimated wire loads
Cw_s1p S1P VSS 5f
Cw_s1n S1N VSS 5f
Cw_s2p S2P VSS 5f
Cw_s2n S2N VSS 5f
Cw_x1p X1P VSS 15f
Cw_x1n X1N VSS 15f
Cw_x2p X2P VSS 15f
Cw_x2n X2N VSS 15f

* phase lines from the clock generator's edge to the integrators and the dac
* the wiring inside the quantizer (89 to 291 fF a phase line) and inside the clock generator
* (6 to 46 fF) comes with their extracted netlists
Cw_p1d p1d VSS 10f
Cw_p1db p1db VSS 10f
Cw_p2 p2 VSS 10f
Cw_p2b p2b VSS 10f
Cw_p1 p1 VSS 10f
Cw_p1b p1b VSS 10f
Cw_p2d p2d VSS 10f
Cw_p2db p2db VSS 10f
Cw_p1r p1r VSS 10f
Cw_p2r p2r VSS 10f
Cw_rs rs VSS 10f
Cw_rsb rsb VSS 10f
* dac lines to the cu1 bottom plates
Cw_bp0 BP0 VSS 10f
Cw_bp1 BP1 VSS 10f
Cw_bp2 BP2 VSS 10f
Cw_bp3 BP3 VSS 10f
Cw_bn0 BN0 VSS 10f
Cw_bn1 BN1 VSS 10f
Cw_bn2 BN2 VSS 10f
Cw_bn3 BN3 VSS 10f

.ends inumo
