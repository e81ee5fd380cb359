Inumo block simulation: comparator trip points in U, a few strobes each

* run through inumo/blocks.py with the corner header and the leaf cells ahead of this deck

* one strobe a run, from a phase 2 in which every summing node is driven, with the real gaps around the strobe
.param edge=1.5n

* supplies and references
VSUPPLY vdd 0 {vdd}
VREFPS vrefp_s 0 {vdd/2+0.3}
RREFP vrefp_s vrefp 100
CREFP vrefp 0 100p
VREFNS vrefn_s 0 {vdd/2-0.3}
RREFN vrefn_s vrefn 100
CREFN vrefn 0 100p
VCMS vcm_s 0 {vdd/2}
RCM vcm_s vcm 100
CCM vcm 0 100p
VCMIS vcmi_s 0 0.35
RCMI vcmi_s vcmi 100
CCMI vcmi 0 100p

* phases: p2 falls at 10 ns, p1d is high from 15 to 45 ns, pc is high from 50 to 62 ns and p2 rises at 70 ns
VP2 p2_s 0 PWL(0 {vdd} 10n {vdd} {10n+edge} 0 70n 0 {70n+edge} {vdd})
VP2B p2b_s 0 PWL(0 0 10n 0 {10n+edge} {vdd} 70n {vdd} {70n+edge} 0)
VP1D p1d_s 0 PWL(0 0 15n 0 {15n+edge} {vdd} 45n {vdd} {45n+edge} 0)
VP1DB p1db_s 0 PWL(0 {vdd} 15n {vdd} {15n+edge} 0 45n 0 {45n+edge} {vdd})
VPC pc_s 0 PWL(0 0 50n 0 {50n+edge} {vdd} 62n {vdd} {62n+edge} 0)
VPCB pcb_s 0 PWL(0 {vdd} 50n {vdd} {50n+edge} 0 62n 0 {62n+edge} {vdd})
RP1D p1d_s p1d 100
RP1DB p1db_s p1db 100
RPC pc_s pc 100
RPCB pcb_s pcb 100
RP2 p2_s p2 100
RP2B p2b_s p2b 100

* integrator outputs at VCM through 5 kohm
RX1P vcm_s x1p 5k
RX1N vcm_s x1n 5k
RX2P vcm_s x2p 5k
RX2N vcm_s x2n 5k

* U through 1 kohm a side, set by the control block
VU u 0 0
BUP up_s 0 V=v(vcm_s)+0.5*v(u)
BUN un_s 0 V=v(vcm_s)-0.5*v(u)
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
save vdd t0 t1 t2 t3

* bisection over +-0.135 V of U around each nominal threshold, 6 strobes a comparator, so the
* trip point is known to 4.2 mV of U; a trip outside the window is refused by inumo/blocks.py

* comparator 1
let below = -0.45-0.135
let above = -0.45+0.135
set below = "$&below"
set above = "$&above"
repeat 6
  let middle = (($below)+($above))/2
  set middle = "$&middle"
  alter VU = $middle
  tran 1n 75n
  let decision = v(t0)[length(v(t0))-1]
  let level = v(vdd)[0]/2
  if decision > level
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
let trip = ((($below)+($above))/2-(-0.45))*1e3
echo "trip1_mv = $&trip"

* comparator 2
let below = -0.15-0.135
let above = -0.15+0.135
set below = "$&below"
set above = "$&above"
repeat 6
  let middle = (($below)+($above))/2
  set middle = "$&middle"
  alter VU = $middle
  tran 1n 75n
  let decision = v(t1)[length(v(t1))-1]
  let level = v(vdd)[0]/2
  if decision > level
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
let trip = ((($below)+($above))/2-(-0.15))*1e3
echo "trip2_mv = $&trip"

* comparator 3
let below = 0.15-0.135
let above = 0.15+0.135
set below = "$&below"
set above = "$&above"
repeat 6
  let middle = (($below)+($above))/2
  set middle = "$&middle"
  alter VU = $middle
  tran 1n 75n
  let decision = v(t2)[length(v(t2))-1]
  let level = v(vdd)[0]/2
  if decision > level
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
let trip = ((($below)+($above))/2-(0.15))*1e3
echo "trip3_mv = $&trip"

* comparator 4
let below = 0.45-0.135
let above = 0.45+0.135
set below = "$&below"
set above = "$&above"
repeat 6
  let middle = (($below)+($above))/2
  set middle = "$&middle"
  alter VU = $middle
  tran 1n 75n
  let decision = v(t3)[length(v(t3))-1]
  let level = v(vdd)[0]/2
  if decision > level
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
let trip = ((($below)+($above))/2-(0.45))*1e3
echo "trip4_mv = $&trip"
.endc

.end
