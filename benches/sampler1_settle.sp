sampler1 and dac bottom-plate settling with clockgen phases

.param period=781.25n

* supplies, references and inputs
VDD vdd 0 pwl(0 0 100n {vdd})
VCMI vcmi_source 0 0.35
RCMI vcmi_source vcmi 100
VREFP vrefp_source 0 {vdd/2+0.3}
RREFP vrefp_source vrefp 100
VREFN vrefn_source 0 {vdd/2-0.3}
RREFN vrefn_source vrefn 100
VINP inp_source 0 {vdd/2+0.15}
RINP inp_source inp 1k
VINN inn_source 0 {vdd/2-0.15}
RINN inn_source inn 1k
VCLK clock_source 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
RCLK clock_source clock 1k
VRST reset_source 0 pwl(0 {vdd} {2.5*period+100n} {vdd} {2.5*period+101n} 0)
RRST reset_source reset 1k
VHIGH high_source 0 {vdd}
RE0 high_source e0 1k
RE1 high_source e1 1k
RE2 0 e2 1k
RE3 0 e3 1k

* summing nodes held near VCMI in place of ota1
RSP sp vcmi 100
RSN sn vcmi 100

XCLOCK clock reset p1 p1b p1d p1db p2 p2b p2d p2db pc pcb p1r p2r rs rsb vdd 0 clockgen
XSAMPLE inp inn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn vcmi p1r p1d p1db p2r vdd 0 sampler1
XDAC e0 e1 e2 e3 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 vrefp vrefn p2d p2db vdd 0 dac

.control
set num_threads=1
save v(inp) v(bp0) v(bp2) v(vrefp) v(vrefn) v(p1d) v(p2d) v(p1r) v(p2r) v(vdd)
tran 0.5n 4100n
let half = vecmax(v(vdd))/2
let t0 = 4*781.25e-9+20e-9
let failed = 0

* phase 1: bottom plates track the input until the top plates start to open
let p1drise = -1
let p1dfall = -1
let p1rfall = -1
meas tran p1drise when v(p1d)=$&half rise=1 from=$&t0
meas tran p1dfall when v(p1d)=$&half fall=1 from=$&t0
meas tran p1rfall when v(p1r)=$&half fall=1 from=$&t0
let p1rbefore = p1rfall - 1e-9
let sample_error = abs(v(bp0) - v(inp))
let track1 = -1
let settled1 = -1
meas tran track1 find sample_error at=$&p1rbefore
meas tran settled1 when sample_error=0.6e-3 fall=last from=$&p1drise to=$&p1rbefore
let phase1_error_uv = track1*1e6
let phase1_settle_ns = (settled1 - p1drise)*1e9

* phase 2: the dac drives VREFP on element 0 and VREFN on element 2 until the top plates start to open
let p2drise = -1
let p2dfall = -1
let p2rfall = -1
meas tran p2drise when v(p2d)=$&half rise=1 from=$&p1dfall
meas tran p2dfall when v(p2d)=$&half fall=1 from=$&p1dfall
meas tran p2rfall when v(p2r)=$&half fall=1 from=$&p1dfall
let p2rbefore = p2rfall - 1e-9
let high_error = abs(v(bp0) - v(vrefp))
let low_error = abs(v(bp2) - v(vrefn))
let track2 = -1
let track3 = -1
let settled2 = -1
meas tran track2 find high_error at=$&p2rbefore
meas tran track3 find low_error at=$&p2rbefore
meas tran settled2 when high_error=0.6e-3 fall=last from=$&p2drise to=$&p2rbefore
let phase2_high_error_uv = track2*1e6
let phase2_low_error_uv = track3*1e6
let phase2_settle_ns = (settled2 - p2drise)*1e9

if p1drise lt 0 or p1dfall lt 0 or p1rfall lt 0 or p2rfall lt 0 or p2drise lt 0 or p2dfall lt 0 or track1 lt 0 or settled1 lt 0 or track2 lt 0 or track3 lt 0 or settled2 lt 0
  let failed = 1
end
echo "phase1_error_uv = $&phase1_error_uv"
echo "phase1_settle_ns = $&phase1_settle_ns"
echo "phase2_high_error_uv = $&phase2_high_error_uv"
echo "phase2_low_error_uv = $&phase2_low_error_uv"
echo "phase2_settle_ns = $&phase2_settle_ns"
echo "measure_failed = $&failed"
.endc
.end
