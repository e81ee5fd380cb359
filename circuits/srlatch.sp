.subckt srlatch S R T pc VDD VSS

* S and R act only while pc is high, so the glitch of the comparator clear at the end of the strobe
* cannot write the latch; pc falls one gate before pcb clears the comparator

* q is nor of R and qb
XPQ1 stackq R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, 4x the nmos for a high input threshold
XPQ3 stackq pc VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; beside XPQ1, keeps the pull-up of q open while pc is low
XPQ2 q qb stackq VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XPQ1
XNQ1 q R gateq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, sets the threshold high
XNQ3 gateq pc VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; in series with XNQ1, twice its width so the stack writes about as fast
XNQ2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XNQ1

* qb is nor of S and q
XPQB1 stackqb S VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XPQ1
XPQB3 stackqb pc VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XPQ3
XPQB2 qb q stackqb VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XPQ1
XNQB1 qb S gateqb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XNQ1
XNQB3 gateqb pc VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XNQ3
XNQB2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XNQ1

* output from qb
XPOUT T qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the DAC switch inputs
XNOUT T qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pmos
.ends srlatch
