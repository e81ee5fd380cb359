Inumo DC transfer, whole modulator on transistors

* run by python3 -m inumo.dc_bench, which puts the corner header, the leaf cells,
* circuits/inumo.sp and the parameters dcin, preset0..preset3 and cycles ahead of this deck,
* builds the dwa logic into dwa.vvp, and fills in the pointer that the logic starts from

.param period=781.25n ramp=1u start=1u reset_cycles=5
.param vcm={vdd/2} vcmi=0.35 vrefp={vdd/2+0.3} vrefn={vdd/2-0.3}
.param vinp={vdd/2+0.3*dcin} vinn={vdd/2-0.3*dcin}
.param release={start+(reset_cycles-1)*period+period/4}
.param unpreset={release-2*period}
.param stop={start+(reset_cycles+cycles-1)*period+period/2+360n}

* supply, ramped from zero
Vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* references from a buffer: 100 ohm and 100 pF decoupling
Vvcm vcm_source 0 pwl(0 0 {ramp} {vcm})
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Vvcmi vcmi_source 0 pwl(0 0 {ramp} {vcmi})
Rvcmi vcmi_source vcmi 100
Cvcmi vcmi 0 100p
Vvrefp vrefp_source 0 pwl(0 0 {ramp} {vrefp})
Rvrefp vrefp_source vrefp 100
Cvrefp vrefp 0 100p
Vvrefn vrefn_source 0 pwl(0 0 {ramp} {vrefn})
Rvrefn vrefn_source vrefn 100
Cvrefn vrefn 0 100p

* bias currents drawn from the ota diodes
* a real current sink runs out of headroom near ground, so each one fades out below 0.1 V
Bib1 ib1 0 i=1u*min(time/{ramp}, 1)*min(max(v(ib1)/0.1, 0), 1)
Bib2 ib2 0 i=1u*min(time/{ramp}, 1)*min(max(v(ib2)/0.1, 0), 1)

* dc input through 1 kohm
Vinp inp_source 0 pwl(0 0 {ramp} {vinp})
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 0 {ramp} {vinn})
Rinn inn_source inn 1k

* clock and reset, 1 ns edges through 1 kohm
Vclk clk_source 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+1n} 0)
Rrst rst_source rst 1k

Xdut inp inn vrefp vrefn vcm vcmi ib1 ib2 clk rst d0 d1 d2 d3 e0 e1 e2 e3 vdd 0 inumo

* dwa logic between the code and the dac element bits, rtl/dwa.sv in icarus
* d_cosim's own 1 ns output delay and 0.1 ns in benches/dwa_cosim.sv make the routed logic's
* delay; at 1 ps ngspice stepped back behind the logic's time ("time reversal") at clock edges
.param logic_edge=0.2n
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise={logic_edge} t_fall={logic_edge})
.model dwa_logic d_cosim simulation="ivlng" sim_args=["dwa.vvp" "+pointer=POINTER"]
Alogic_in [clk rst d3 d2 d1 d0] [clk_logic rst_logic t3 t2 t1 t0] logic_in
Adwa [clk_logic rst_logic t3 t2 t1 t0] [element3 element2 element1 element0] dwa_logic
Alogic_out [element0 element1 element2 element3] [e0 e1 e2 e3] logic_out

* logic load on the code outputs, the dwa logic's input pins and their wiring
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f

* latch preset
* each latch is pushed towards its start code while the supply ramps and the strobe is held
* off; the push fades out within 0.1 V of the rails and is gone two cycles before reset ends
.param push=3u
Bpreset0 0 xdut.xquantizer.xs0.xsr.q i={push*preset0}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs0.xsr.q))/0.1, 0), 1)
Bpreset0b 0 xdut.xquantizer.xs0.xsr.qb i={push*(1-preset0)}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs0.xsr.qb))/0.1, 0), 1)
Bpreset1 0 xdut.xquantizer.xs1.xsr.q i={push*preset1}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs1.xsr.q))/0.1, 0), 1)
Bpreset1b 0 xdut.xquantizer.xs1.xsr.qb i={push*(1-preset1)}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs1.xsr.qb))/0.1, 0), 1)
Bpreset2 0 xdut.xquantizer.xs2.xsr.q i={push*preset2}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs2.xsr.q))/0.1, 0), 1)
Bpreset2b 0 xdut.xquantizer.xs2.xsr.qb i={push*(1-preset2)}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs2.xsr.qb))/0.1, 0), 1)
Bpreset3 0 xdut.xquantizer.xs3.xsr.q i={push*preset3}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs3.xsr.q))/0.1, 0), 1)
Bpreset3b 0 xdut.xquantizer.xs3.xsr.qb i={push*(1-preset3)}*min(max(({unpreset}+50n-time)/50n, 0), 1)*min(max((v(vdd)-v(xdut.xquantizer.xs3.xsr.qb))/0.1, 0), 1)

* t0 is where this run starts in the whole run: zero, or a quiet point before a solver stop
.param t0=0
.tran 1n {stop-t0} 0 5n

.control
* a run that stops on "timestep too small" writes every node voltage to dc_state.raw; the command
* bench (inumo/dc_bench.py) then starts a new run from a quiet point before the stop, and fills in
* END_TIME, the end of this run
set num_threads=1
* xspice devices would force trtol 1, three times the points of the deck's own tolerance
set xtrtol=20
set wr_singlescale
set wr_vecnames
set filetype=binary
save all
run
wrdata dc_part.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(vdd) v(vcm) v(vcmi) i(vsupply) v(xdut.pc) v(xdut.xquantizer.xs0.sp) v(xdut.xquantizer.xs0.sn) v(xdut.xquantizer.xs1.sp) v(xdut.xquantizer.xs1.sn) v(xdut.xquantizer.xs2.sp) v(xdut.xquantizer.xs2.sn) v(xdut.xquantizer.xs3.sp) v(xdut.xquantizer.xs3.sn) v(e0) v(e1) v(e2) v(e3) v(xdut.p2d) v(xdut.p2r)
let tend = time[length(time)-1]
if tend < END_TIME
  write dc_state.raw
end
quit
.endc
.end
