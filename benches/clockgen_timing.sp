clockgen timing, strobe and reset behaviour

.param period=781.25n

* supplies and inputs
VDD vdd 0 pwl(0 0 100n {vdd})
VCLK clock_source 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
RCLK clock_source clock 1k
VRST reset_source 0 pwl(0 {vdd} {2.5*period+100n} {vdd} {2.5*period+101n} 0
+ {6.5*period+100n} 0 {6.5*period+101n} {vdd} {8.5*period+150n} {vdd} {8.5*period+151n} 0)
RRST reset_source reset 1k

XDUT clock reset p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb vdd 0 clockgen

* estimated line loads as cap_cmim
XL1 p1 0 cap_cmim w=6.27u l=6.27u
XL2 p1b 0 cap_cmim w=6.27u l=6.27u
XL3 p1d 0 cap_cmim w=12.86u l=12.86u
XL4 p1db 0 cap_cmim w=12.86u l=12.86u
XL5 p2 0 cap_cmim w=11.49u l=11.49u
XL6 p2b 0 cap_cmim w=11.49u l=11.49u
XL7 p2d 0 cap_cmim w=8.89u l=8.89u
XL8 p2db 0 cap_cmim w=8.89u l=8.89u
XL9 pc 0 cap_cmim w=5.11u l=5.11u
XL10 pcb 0 cap_cmim w=5.11u l=5.11u
XL11 p1r 0 cap_cmim w=6.27u l=6.27u
XL13 p2r 0 cap_cmim w=6.27u l=6.27u
XL15 rs 0 cap_cmim w=6.27u l=6.27u
XL16 rsb 0 cap_cmim w=6.27u l=6.27u

.control
set num_threads=1
save v(clock) v(reset) v(p1) v(p1d) v(p2) v(p2d) v(pc) v(p1r) v(p2r) v(vdd) i(VDD)
tran 0.5n 8190n
let half = vecmax(v(vdd))/2
let supply = vecmax(v(vdd))
let t0 = 4*781.25e-9+20e-9
let t1 = 6*781.25e-9+20e-9

* gap, delays and strobe in the fifth cycle
let failed = 0
let p1fall = -1
let p1rfall = -1
let p1dfall = -1
let p2drise = -1
let p2dfall = -1
let p2fall = -1
let pcrise = -1
let pcfall = -1
let p2rise = -1
meas tran p1fall when v(p1)=$&half fall=1 from=$&t0
meas tran p1dfall when v(p1d)=$&half fall=1 from=$&t0
meas tran p1rfall when v(p1r)=$&half fall=1 from=$&t0
meas tran p2drise when v(p2d)=$&half rise=1 from=$&t0
meas tran p2fall when v(p2)=$&half fall=1 from=$&t0
meas tran p2dfall when v(p2d)=$&half fall=1 from=$&t0
meas tran pcrise when v(pc)=$&half rise=1 from=$&t0
meas tran pcfall when v(pc)=$&half fall=1 from=$&t0
meas tran p2rise when v(p2)=$&half rise=1 from=$&t0
if p1fall lt 0 or p1rfall lt 0 or p1dfall lt 0 or p2drise lt 0 or p2fall lt 0 or p2dfall lt 0 or pcrise lt 0 or pcfall lt 0 or p2rise lt 0
  let failed = 1
end
let gap_ns = (p2drise - p1dfall)*1e9
let p1d_delay_ns = (p1dfall - p1fall)*1e9
let p1d_after_p1r_ns = (p1dfall - p1rfall)*1e9
let p2d_delay_ns = (p2dfall - p2fall)*1e9
let pc_after_p1d_ns = (pcrise - p1dfall)*1e9
let pc_after_p2d_ns = (pcfall - p2drise)*1e9
let strobe_margin_ns = (p2rise - pcfall)*1e9

* edges of the heaviest line
let p1dedge = -1
meas tran p1dedge trig v(p1d) val=$&supply*0.9 fall=1 from=$&t0 targ v(p1d) val=$&supply*0.1 fall=1 from=$&t0
let p1d_fall_ns = p1dedge*1e9
if p1dedge lt 0
  let failed = 1
end

* non-overlap over every edge of the run, reset edges included
let nonoverlap_phase_ns = 1e3
let nonoverlap_top_ns = 1e3
let nonoverlap_delayed_ns = 1e3
let edges = 0
let tlast = 8190e-9 - 200e-9

let high = v(p1) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p1)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p2)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_phase_ns = min(nonoverlap_phase_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end

let high = v(p2) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p2)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p1)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_phase_ns = min(nonoverlap_phase_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end

let high = v(p1r) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p1r)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p2r)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_top_ns = min(nonoverlap_top_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end

let high = v(p2r) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p2r)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p1r)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_top_ns = min(nonoverlap_top_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end

let high = v(p1d) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p1d)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p2d)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_delayed_ns = min(nonoverlap_delayed_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end

let high = v(p2d) gt half
let n = length(high)
let last = n - 2
let falls = mean(high[0,last] * (1 - high[1,n-1])) * (n - 1)
let k = 1
while k le falls
  let tfall = -1
  let trise = -1
  meas tran tfall when v(p2d)=$&half fall=$&k
  if tfall gt 0 and tfall lt tlast
    meas tran trise when v(p1d)=$&half rise=1 td=$&tfall
  end
  if tfall gt 0 and trise gt 0
    let edges = edges + 1
    let nonoverlap_delayed_ns = min(nonoverlap_delayed_ns, (trise - tfall)*1e9)
  end
  let k = k + 1
end
let nonoverlap_ns = min(nonoverlap_phase_ns, nonoverlap_top_ns)

* strobe and top plates under reset
let pc_reset_max_v = vecmax(v(pc) * (time gt 300e-9) * (time lt 2.5*781.25e-9))
let p1r_reset = v(p1r) + 10*((time lt 300e-9) + (time gt 2.5*781.25e-9))
let p1r_reset_min_v = vecmin(p1r_reset)
let reset_ok = (pc_reset_max_v lt 0.1*supply) * (p1r_reset_min_v gt 0.9*supply)

* supply power over two normal cycles
let cycle = (time gt t0) * (time lt t1)
let idd = -i(VDD)
let clockgen_power_uw = 1e6*supply*integ(idd*cycle)[length(time)-1]/(t1-t0)

echo "gap_ns = $&gap_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_phase_ns = $&nonoverlap_phase_ns"
echo "nonoverlap_top_ns = $&nonoverlap_top_ns"
echo "nonoverlap_delayed_ns = $&nonoverlap_delayed_ns"
echo "pc_after_p1d_ns = $&pc_after_p1d_ns"
echo "pc_after_p2d_ns = $&pc_after_p2d_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "p1d_after_p1r_ns = $&p1d_after_p1r_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "clockgen_power_uw = $&clockgen_power_uw"
echo "pc_reset_max_v = $&pc_reset_max_v"
echo "p1r_reset_min_v = $&p1r_reset_min_v"
echo "reset_ok = $&reset_ok"
echo "edges_checked = $&edges"
echo "measure_failed = $&failed"
.endc
.end
