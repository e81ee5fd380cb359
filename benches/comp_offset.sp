comparator offsets referred to the summing nodes, trip points of U found by bisection

.param ramp=10n first=40n period=150n high=70n

* supplies and references
* every source starts from zero, because the operating point of the clock generator does not converge at ss_cold
VSUPPLY vdd 0 PWL(0 0 {ramp} {vdd})
VREFPS vrefp_s 0 PWL(0 0 {ramp} {vdd/2+0.3})
RREFP vrefp_s vrefp 100
CREFP vrefp 0 100p
VREFNS vrefn_s 0 PWL(0 0 {ramp} {vdd/2-0.3})
RREFN vrefn_s vrefn 100
CREFN vrefn 0 100p
VCMS vcm_s 0 PWL(0 0 {ramp} {vdd/2})
RCM vcm_s vcm 100
CCM vcm 0 100p
VCMIS vcmi_s 0 PWL(0 0 {ramp} 0.35)
RCMI vcmi_s vcmi 100
CCMI vcmi 0 100p

* clock and reset
* the clock runs at 6.67 MHz, which leaves every delay of the clock generator inside its half period at ss_cold
VCLK clk_s 0 PULSE(0 {vdd} {first} 1n 1n {high-1n} {period})
RCLK clk_s clk 1k
VRST rst_s 0 0
RRST rst_s rst 1k

xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p1rb p2r p2rb rs rsb vdd 0 clockgen

* unused phase lines
XLP1 p1 0 cap_cmim w=5.75u l=5.75u ; 50 fF
XLP1B p1b 0 cap_cmim w=5.75u l=5.75u
XLP2D p2d 0 cap_cmim w=5.75u l=5.75u
XLP2DB p2db 0 cap_cmim w=5.75u l=5.75u
XLP1R p1r 0 cap_cmim w=5.75u l=5.75u
XLP1RB p1rb 0 cap_cmim w=5.75u l=5.75u
XLP2R p2r 0 cap_cmim w=5.75u l=5.75u
XLP2RB p2rb 0 cap_cmim w=5.75u l=5.75u
XLRS rs 0 cap_cmim w=5.75u l=5.75u
XLRSB rsb 0 cap_cmim w=5.75u l=5.75u

* samplers, OTAs and wiring on the shared phase lines
XLP1D p1d 0 cap_cmim w=8.1u l=8.1u ; 100 fF
XLP1DB p1db 0 cap_cmim w=11.2u l=11.2u ; 190 fF
XLP2 p2 0 cap_cmim w=5.75u l=5.75u ; 50 fF
XLP2B p2b 0 cap_cmim w=6.8u l=6.8u ; 70 fF

* integrator outputs at VCM through 5 kohm
RX1P vcm_s x1p 5k
RX1N vcm_s x1n 5k
RX2P vcm_s x2p 5k
RX2N vcm_s x2n 5k

* U through 1 kohm a side, scaled with the supply ramp
* each comparator has its own level of U, selected in its own clock cycle while the U branches are held at VCM
VU0 u0 0 0
VU1 u1 0 0
VU2 u2 0 0
VU3 u3 0 0
VW0 w0 0 PWL(0 1 {first+period-1n} 1 {first+period} 0)
VW1 w1 0 PWL(0 0 {first+period-1n} 0 {first+period} 1 {first+2*period-1n} 1 {first+2*period} 0)
VW2 w2 0 PWL(0 0 {first+2*period-1n} 0 {first+2*period} 1 {first+3*period-1n} 1 {first+3*period} 0)
VW3 w3 0 PWL(0 0 {first+3*period-1n} 0 {first+3*period} 1)
BU u 0 V=v(w0)*v(u0)+v(w1)*v(u1)+v(w2)*v(u2)+v(w3)*v(u3)
BUP up_s 0 V=v(vcm_s)*(1+v(u)/{vdd})
BUN un_s 0 V=v(vcm_s)-v(vcm_s)*v(u)/{vdd}
RUP up_s up 1k
RUN un_s un 1k

xq up un x1p x1n x2p x2n vrefp vrefn vcm vcmi p1d p1db p2 p2b pc pcb t0 t1 t2 t3 vdd 0 quantizer

* DAC switch inputs
CT0 t0 0 10f
CT1 t1 0 10f
CT2 t2 0 10f
CT3 t3 0 10f

.control
set num_threads=1
save vdd pc t0 t1 t2 t3 xq.xs0.sp xq.xs0.sn xq.xs1.sp xq.xs1.sn xq.xs2.sp xq.xs2.sn xq.xs3.sp xq.xs3.sn

* search
* the bracket is +-0.27 V of U, +-62 mV at the summing node, 7 strobes a comparator
* the attenuation from U to the summing node comes from the first two strobes, at the threshold and a quarter range away
* values carried between runs are kept in variables, because each run opens a new plot
set below0 = -0.72
set above0 = -0.18
set below1 = -0.42
set above1 = 0.12
set below2 = -0.12
set above2 = 0.42
set below3 = 0.18
set above3 = 0.72
set strobes = 0
repeat 7
  let middle0 = (($below0)+($above0))/2
  let middle1 = (($below1)+($above1))/2
  let middle2 = (($below2)+($above2))/2
  let middle3 = (($below3)+($above3))/2
  set middle0 = "$&middle0"
  set middle1 = "$&middle1"
  set middle2 = "$&middle2"
  set middle3 = "$&middle3"
  alter VU0 = $middle0
  alter VU1 = $middle1
  alter VU2 = $middle2
  alter VU3 = $middle3
  tran 2n 630n
  let count = $strobes+1
  set strobes = "$&count"
  let level = v(vdd)[length(v(vdd))-1]/2
  let early = 0.2*level

  * comparator 1
  let node = v(xq.xs0.sp)-v(xq.xs0.sn)
  meas tran sampled0 find node when v(pc)=$&early rise=1 td=40n
  meas tran decision0 find v(t0) at=190n
  if count = 1
    set sampled0 = "$&sampled0"
  end
  if count = 2
    let gain = (sampled0-($sampled0))/(($middle0)+0.45)
    set gain0 = "$&gain"
  end
  if decision0 > level
    set above0 = $middle0
  else
    set below0 = $middle0
  end

  * comparator 2
  let node = v(xq.xs1.sp)-v(xq.xs1.sn)
  meas tran sampled1 find node when v(pc)=$&early rise=1 td=190n
  meas tran decision1 find v(t1) at=340n
  if count = 1
    set sampled1 = "$&sampled1"
  end
  if count = 2
    let gain = (sampled1-($sampled1))/(($middle1)+0.15)
    set gain1 = "$&gain"
  end
  if decision1 > level
    set above1 = $middle1
  else
    set below1 = $middle1
  end

  * comparator 3
  let node = v(xq.xs2.sp)-v(xq.xs2.sn)
  meas tran sampled2 find node when v(pc)=$&early rise=1 td=340n
  meas tran decision2 find v(t2) at=490n
  if count = 1
    set sampled2 = "$&sampled2"
  end
  if count = 2
    let gain = (sampled2-($sampled2))/(($middle2)-0.15)
    set gain2 = "$&gain"
  end
  if decision2 > level
    set above2 = $middle2
  else
    set below2 = $middle2
  end

  * comparator 4
  let node = v(xq.xs3.sp)-v(xq.xs3.sn)
  meas tran sampled3 find node when v(pc)=$&early rise=1 td=490n
  meas tran decision3 find v(t3) at=630n
  if count = 1
    set sampled3 = "$&sampled3"
  end
  if count = 2
    let gain = (sampled3-($sampled3))/(($middle3)-0.45)
    set gain3 = "$&gain"
  end
  if decision3 > level
    set above3 = $middle3
  else
    set below3 = $middle3
  end
end

* offsets
let offset = ($gain0)*((($below0)+($above0))/2+0.45)*1e3
echo "offset1_mv = $&offset"
let offset = ($gain1)*((($below1)+($above1))/2+0.15)*1e3
echo "offset2_mv = $&offset"
let offset = ($gain2)*((($below2)+($above2))/2-0.15)*1e3
echo "offset3_mv = $&offset"
let offset = ($gain3)*((($below3)+($above3))/2-0.45)*1e3
echo "offset4_mv = $&offset"
.endc

.end
