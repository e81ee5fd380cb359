.subckt strongarm INP INN OUTP OUTN pc pcb VDD VSS

* the tail turns on only after the clear devices let go, or their mismatch sets the decision at ff_cold
XPSTART start pc VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; turns the tail off fast when pc falls
XNSTART start pc VSS VSS sg13_lv_nmos w=0.3u l=4.0u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 4 um, a slow fall that ends past the clear devices' release

XTAIL tail start VDD VDD sg13_lv_pmos w=2.19u l=0.13u ng=1 as=0.7446p ad=0.7446p ps=5.06u pd=5.06u ; triode, drop small against the pair at gm/ID 8
XINP drainp INP tail VDD sg13_lv_pmos w=4.14u l=0.26u ng=1 as=1.408p ad=1.408p ps=8.96u pd=8.96u ; WL 1.08 um^2 for 3 mV of threshold mismatch
XINN drainn INN tail VDD sg13_lv_pmos w=4.14u l=0.26u ng=1 as=1.408p ad=1.408p ps=8.96u pd=8.96u ; as XINP

* regeneration
XUPPERN OUTN OUTP drainp VDD sg13_lv_pmos w=2.0u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; WL 0.52 um^2, 4.3 mV of threshold mismatch
XUPPERP OUTP OUTN drainn VDD sg13_lv_pmos w=2.0u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XUPPERN
XLOWERN OUTN OUTP VSS VSS sg13_lv_nmos w=2.0u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; WL 1 um^2, 5.5 mV of threshold mismatch before the pair gain
XLOWERP OUTP OUTN VSS VSS sg13_lv_nmos w=2.0u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XLOWERN

* reset low while pc is low
XCLEARP OUTP pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears 10 fF in well under a phase
XCLEARN OUTN pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP
XCLEARDP drainp pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP
XCLEARDN drainn pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP
.ends strongarm
