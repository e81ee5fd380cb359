.include summer.sp
.include strongarm.sp
.include srlatch.sp

.subckt slice UP UN X1P X1N X2P X2N VREFP VREFN GA GAB GB GBB VCM VCMI p1d p1db p2 p2b pc pcb T VDD VSS
xsum UP UN X1P X1N X2P X2N VREFP VREFN GA GAB GB GBB VCM VCMI p1d p1db p2 p2b sp sn VDD VSS summer
xcmp sp sn outp outn pc pcb VDD VSS strongarm
xsr outp outn T pc VDD VSS srlatch
.ends slice

.subckt quantizer UP UN X1P X1N X2P X2N VREFP VREFN VCM VCMI p1d p1db p2 p2b pc pcb T0 T1 T2 T3 VDD VSS

* thresholds -0.45, -0.15, +0.15, +0.45 V from the polarity of the Cu/4 and Cu/8 steps
* a threshold plate gated by p2 tracks VREFP on the positive side, one gated by p2b tracks VREFN
xs0 UP UN X1P X1N X2P X2N VREFP VREFN p2 p2b p2 p2b VCM VCMI p1d p1db p2 p2b pc pcb T0 VDD VSS slice
xs1 UP UN X1P X1N X2P X2N VREFP VREFN p2 p2b p2b p2 VCM VCMI p1d p1db p2 p2b pc pcb T1 VDD VSS slice
xs2 UP UN X1P X1N X2P X2N VREFP VREFN p2b p2 p2 p2b VCM VCMI p1d p1db p2 p2b pc pcb T2 VDD VSS slice
xs3 UP UN X1P X1N X2P X2N VREFP VREFN p2b p2 p2b p2 VCM VCMI p1d p1db p2 p2b pc pcb T3 VDD VSS slice
.ends quantizer
