.subckt clockgen CLK RST p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p1rb p2r p2rb rs rsb VDD VSS

* clock and reset inputs
XNclockin clock_b CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPclockin clock_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNclockbuf clock_t clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPclockbuf clock_t clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetin reset_b RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetin reset_b RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetbuf reset_t reset_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetbuf reset_t reset_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
* reset as it stood when phase 1 ended
* the strobe is held off by this copy, so reset can be released in the gap before phase 2
* without a strobe on its falling edge, and the first integration uses the preset code
XNresetpass reset_d clock_t reset_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetpass reset_d clock_b reset_t VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetheld reset_hb reset_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetheld reset_hb reset_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetfeed reset_held reset_hb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetfeed reset_held reset_hb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNresetkeep reset_d clock_b reset_held VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPresetkeep reset_d clock_t reset_held VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* non-overlapping core
* phase 2 waits for p1d through the gap delay, phase 1 waits for the p2d line
XNphase1a phase1 clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNphase1b phase1 p2d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPphase1a phase1_1 clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPphase1b phase1 p2d phase1_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNphase2a phase2 clock_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNphase2b phase2 late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPphase2a phase2_1 clock_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPphase2b phase2 late phase2_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* gap delay
XRgap p1d gap_rc VSS rhigh w=0.5u l=62.91u b=0 ; 27.4 ns into the cap below
XCgap gap_rc VSS cap_cmim w=11.5u l=11.5u ; 200 fF delay cap
XNgaprx gap_b gap_rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel keeps crowbar low on the slow rc edge
XPgaprx gap_b gap_rc VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel keeps crowbar low on the slow rc edge
XNgapbuf late gap_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPgapbuf late gap_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* delayed phases
XNp1dsrc p1d_source phase1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPp1dsrc p1d_source phase1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XRp1d p1d_source p1d_rc VSS rppd w=0.5u l=32.8u b=0 ; 2.7 ns into the cap below
XCp1d p1d_rc VSS cap_cmim w=11.5u l=11.5u ; 200 fF delay cap
XNp1drx phase1_late p1d_rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel keeps crowbar low on the slow rc edge
XPp1drx phase1_late p1d_rc VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel keeps crowbar low on the slow rc edge
XNp2dsrc p2d_source phase2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPp2dsrc p2d_source phase2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XRp2d p2d_source p2d_rc VSS rppd w=0.5u l=35.8u b=0 ; 3.0 ns into the cap below
XCp2d p2d_rc VSS cap_cmim w=11.5u l=11.5u ; 200 fF delay cap
XNp2drx phase2_late p2d_rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel keeps crowbar low on the slow rc edge
XPp2drx phase2_late p2d_rc VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel keeps crowbar low on the slow rc edge

* comparator strobe
* the strobe opens once p1d has fallen and closes a fixed time later, in the gap before p2, so p2 never
* moves the summing nodes while a decision is regenerating; the clock input keeps it off through phase 1
XNstrobea strobe_enable clock_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNstrobeb strobe_enable p1d_seen VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNstrobec strobe_enable reset_held VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPstrobea strobe_1 clock_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobeb strobe_2 p1d_seen strobe_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobec strobe_enable reset_held strobe_2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNp1dguard1 p1d_guard1 p1d VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel, strobe waits for the p1d switches to open
XPp1dguard1 p1d_guard1 p1d VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel, strobe waits for the p1d switches to open
XNp1dguard2 p1d_guard2 p1d_guard1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel, strobe waits for the p1d switches to open
XPp1dguard2 p1d_guard2 p1d_guard1 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel, strobe waits for the p1d switches to open
XNp1dguard3 p1d_guard3 p1d_guard2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel, strobe waits for the p1d switches to open
XPp1dguard3 p1d_guard3 p1d_guard2 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel, strobe waits for the p1d switches to open
XNp1dguard4 p1d_seen p1d_guard3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel, strobe waits for the p1d switches to open
XPp1dguard4 p1d_seen p1d_guard3 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel, strobe waits for the p1d switches to open
XRhold strobe_enable hold_rc VSS rhigh w=0.5u l=50.62u b=0 ; 11.5 ns into the cap below, a 12 ns strobe that ends well before p2
XChold hold_rc VSS cap_cmim w=8u l=8u ; 97 fF delay cap
XNholdrx hold_b hold_rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel keeps crowbar low on the slow rc edge
XPholdrx hold_b hold_rc VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel keeps crowbar low on the slow rc edge
XNstrobegatea strobe_n strobe_enable strobegate_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNstrobegateb strobegate_1 hold_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPstrobegatea strobe_n strobe_enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPstrobegateb strobe_n hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNstrobesrc strobe strobe_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPstrobesrc strobe strobe_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load

* top-plate phases
* each waits for the other's driven line, so p1r and p2r never overlap at the edges of RST
XNtop1requesta top1_request_b phase1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNtop1requestb top1_request_b reset_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPtop1requesta top1request_1 phase1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPtop1requestb top1_request_b reset_t top1request_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNtop1a top1 top1_request_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNtop1b top1 p2r_seen VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPtop1a top1_1 top1_request_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPtop1b top1 p2r_seen top1_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNtop2a top2 p2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNtop2b top2 reset_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XNtop2c top2 p1r_seen VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum load
XPtop2a top2_1 p2_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPtop2b top2_2 reset_t top2_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XPtop2c top2 p1r_seen top2_2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, minimum load
XNp1rguard1 p1r_guard1 p1r VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard1 p1r_guard1 p1r VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp1rguard2 p1r_guard2 p1r_guard1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard2 p1r_guard2 p1r_guard1 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp1rguard3 p1r_guard3 p1r_guard2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard3 p1r_guard3 p1r_guard2 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp1rguard4 p1r_guard4 p1r_guard3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard4 p1r_guard4 p1r_guard3 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp1rguard5 p1r_guard5 p1r_guard4 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard5 p1r_guard5 p1r_guard4 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp1rguard6 p1r_seen p1r_guard5 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp1rguard6 p1r_seen p1r_guard5 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard1 p2r_guard1 p2r VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard1 p2r_guard1 p2r VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard2 p2r_guard2 p2r_guard1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard2 p2r_guard2 p2r_guard1 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard3 p2r_guard3 p2r_guard2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard3 p2r_guard3 p2r_guard2 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard4 p2r_guard4 p2r_guard3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard4 p2r_guard4 p2r_guard3 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard5 p2r_guard5 p2r_guard4 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard5 p2r_guard5 p2r_guard4 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST
XNp2rguard6 p2r_seen p2r_guard5 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel adds non-overlap at the edges of RST
XPp2rguard6 p2r_seen p2r_guard5 VDD VDD sg13_lv_pmos w=3.23u l=0.5u ng=1 as=1.098p ad=1.098p ps=7.14u pd=7.14u ; long channel adds non-overlap at the edges of RST

* phase drivers
XNp1pre p1_n phase1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp1pre p1_n phase1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp1 p1 p1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1 p1 p1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1bpre p1b_n p1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp1bpre p1b_n p1_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp1b p1b p1b_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1b p1b p1b_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1dpre p1d_n phase1_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fanout 4 to the final stage
XPp1dpre p1d_n phase1_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 4 to the final stage
XNp1d p1d p1d_n VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u ; 1.5 ns edge into 260 fF at ss_cold
XPp1d p1d p1d_n VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; 1.5 ns edge into 260 fF at ss_cold
XNp1dbpre p1db_n p1d_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fanout 4 to the final stage
XPp1dbpre p1db_n p1d_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 4 to the final stage
XNp1db p1db p1db_n VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u ; 1.5 ns edge into 260 fF at ss_cold
XPp1db p1db p1db_n VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u ; 1.5 ns edge into 260 fF at ss_cold
XNp2pre p2_n phase2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fanout 4 to the final stage
XPp2pre p2_n phase2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 4 to the final stage
XNp2 p2 p2_n VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5 ns edge into 210 fF at ss_cold
XPp2 p2 p2_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 ns edge into 210 fF at ss_cold
XNp2bpre p2b_n p2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fanout 4 to the final stage
XPp2bpre p2b_n p2_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 4 to the final stage
XNp2b p2b p2b_n VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5 ns edge into 210 fF at ss_cold
XPp2b p2b p2b_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 ns edge into 210 fF at ss_cold
XNp2dpre p2d_n phase2_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp2dpre p2d_n phase2_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp2d p2d p2d_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 130 fF at ss_cold
XPp2d p2d p2d_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 130 fF at ss_cold
XNp2dbpre p2db_n p2d_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp2dbpre p2db_n p2d_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp2db p2db p2db_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 130 fF at ss_cold
XPp2db p2db p2db_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 130 fF at ss_cold
XNpcpre pc_n strobe VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPpcpre pc_n strobe VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNpc pc pc_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPpc pc pc_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNpcbpre pcb_n pc_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPpcbpre pcb_n pc_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNpcb pcb pcb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 50 fF at ss_cold
XPpcb pcb pcb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 50 fF at ss_cold
XNp1rpre p1r_n top1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp1rpre p1r_n top1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp1r p1r p1r_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1r p1r p1r_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp1rbpre p1rb_n p1r_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp1rbpre p1rb_n p1r_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp1rb p1rb p1rb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp1rb p1rb p1rb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp2rpre p2r_n top2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp2rpre p2r_n top2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp2r p2r p2r_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp2r p2r p2r_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNp2rbpre p2rb_n p2r_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPp2rbpre p2rb_n p2r_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNp2rb p2rb p2rb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPp2rb p2rb p2rb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNrspre rs_n reset_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPrspre rs_n reset_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNrs rs rs_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPrs rs rs_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold
XNrsbpre rsb_n rs_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit size, the final stage is small
XPrsbpre rsb_n rs_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit size, the final stage is small
XNrsb rsb rsb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.5 ns edge into 70 fF at ss_cold
XPrsb rsb rsb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.5 ns edge into 70 fF at ss_cold

.ends clockgen
