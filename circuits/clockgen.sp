.subckt clockgen CLK RST p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb VDD VSS

* clock input
XNclockin clock_b CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPclockin clock_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* non-overlapping core
* phase 1 waits for the p2d line, phase 2 for the gap delay that p1d starts
XNphase1a phase1 clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNphase1b phase1 p2d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPphase1a phase1_1 clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPphase1b phase1 p2d phase1_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNphase2a phase2 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNphase2b phase2 gap_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPphase2a phase2_1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPphase2b phase2 gap_b phase2_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* reset synchroniser
* rs follows RST only while phase 1 is high, so p1r, p2r and rs change only where p1r is
* already high and p2r low; reset_b is rs taken in phase 2 and holds off the strobe that
* ends the phase 1 in which RST falls, so the first integration uses the preset code
XNresetapass rs_in phase1 RST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetapass rs_in p1_n RST VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetainv rsb rs_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPresetainv rsb rs_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNresetafeed rs rsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPresetafeed rs rsb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNresetakeep rs_in p1_n rs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetakeep rs_in phase1 rs VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetbpass reset_b_in phase2 rs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetbpass reset_b_in p2_n rs VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetbinv reset_b_b reset_b_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetbinv reset_b_b reset_b_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetbfeed reset_b reset_b_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetbfeed reset_b reset_b_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetbkeep reset_b_in p2_n reset_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetbkeep reset_b_in phase2 reset_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* delays
* each rc node is charged through its resistor once p1d has fallen and cleared by a slow pull-down
* in phase 1, so its receiver crosses once a cycle on the slow edge
XPgapcharge gap_top p1d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, small against the resistor
XRgap gap_top gap_rc VSS rhigh w=0.5u l=63.19u b=0 ; 26 ns to the receiver threshold at tt
XCgap gap_rc VSS cap_cmim w=11.5u l=11.5u ; 200 fF delay cap
XNgapclear gap_rc p1d VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears in a few ns of phase 1
XNgaprx gap_b gap_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; short channel, high gain through the threshold
XPgaprx gap_b gap_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, high gain through the threshold
XPholdcharge hold_top p1d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, small against the resistor
XRhold hold_top hold_rc VSS rhigh w=0.5u l=49.87u b=0 ; 10 ns to the receiver threshold at tt, a strobe that ends well before p2
XChold hold_rc VSS cap_cmim w=8u l=8u ; 97 fF delay cap
XNholdclear hold_rc p1d VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slower than the p1d receiver, so no strobe as phase 1 starts
XNholdrx hold_b hold_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; short channel, high gain through the threshold
XPholdrx hold_b hold_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, high gain through the threshold

* comparator strobe
* it opens once the p1d line has fallen and closes when the hold delay ends, in the gap before p2
XNp1doff p1d_off p1d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPp1doff p1d_off p1d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNstrobea strobe_n p1d_off strobe_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, a unit pull-down
XNstrobeb strobe_1 hold_b strobe_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, a unit pull-down
XNstrobec strobe_2 rsb strobe_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, a unit pull-down
XNstrobed strobe_3 reset_b_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, a unit pull-down
XPstrobea strobe_n p1d_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobeb strobe_n hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobec strobe_n rsb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobed strobe_n reset_b_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
* pc falls one gate before pcb clears the comparators, so the clear cannot write the latches
XNpc pc strobe_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPpc pc strobe_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNpcbpre pcb_n strobe_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPpcbpre pcb_n strobe_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNpcb pcb pcb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 50 fF at ss_cold
XPpcb pcb pcb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 50 fF at ss_cold

* phase 1 lines
* p1d follows the p1 line through two stages, so it falls after p1 and p1r at every corner
* p1b follows p1 by one gate, as the cmfb and sampler2 switches were sized with; with p1b a gate
* ahead, ota2's common mode under RST moved by 9 mV at one mismatch sample
XNp1pre p1_n phase1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stages are small
XPp1pre p1_n phase1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stages are small
XNp1 p1 p1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1 p1 p1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1bpre p1b_n p1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp1bpre p1b_n p1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp1b p1b p1b_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1b p1b p1b_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1rphase p1r p1_n p1r_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 1.5 ns edge into 70 fF at ss_cold
XNp1rreset p1r_1 rsb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 1.5 ns edge into 70 fF at ss_cold
XPp1rphase p1r p1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1rreset p1r rsb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1db p1db p1 VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u ; 1.5 ns edge into 260 fF at ss_cold
XPp1db p1db p1 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; 1.5 ns edge into 260 fF at ss_cold
XNp1d p1d p1db VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u ; 1.5 ns edge into 260 fF at ss_cold
XPp1d p1d p1db VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; 1.5 ns edge into 260 fF at ss_cold

* phase 2 lines
* p2d follows the p2 line through two stages, so it falls after p2 and p2r at every corner
* p2b follows p2 by one gate, as p1b follows p1
XNp2pre p2_n phase2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the unit, p2_n carries 28 fF of wiring and four stages
XPp2pre p2_n phase2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the unit, p2_n carries 28 fF of wiring and four stages
XNp2 p2 p2_n VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5 ns edge into 210 fF at ss_cold
XPp2 p2 p2_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 ns edge into 210 fF at ss_cold
XNp2bpre p2b_n p2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp2bpre p2b_n p2_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp2b p2b p2b_n VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5 ns edge into 210 fF at ss_cold
XPp2b p2b p2b_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 ns edge into 210 fF at ss_cold
XNp2rphase p2r p2_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled, p2r opens the top plates before the pointer moves E
XNp2rreset p2r rs VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled with its partner
XPp2rphase p2r_1 p2_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, 1.5 ns edge into 70 fF at ss_cold
XPp2rreset p2r rs p2r_1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, 1.5 ns edge into 70 fF at ss_cold
XNp2db p2db p2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 130 fF at ss_cold
XPp2db p2db p2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 130 fF at ss_cold
XNp2d p2d p2db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 130 fF at ss_cold
XPp2d p2d p2db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 130 fF at ss_cold

.ends clockgen
