sampler1 and dac switch on-resistance

* every switch of element 0 held closed, 10 mV across it
VDD vdd 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VCMI vcmi 0 0.35
VREFP vrefp 0 {vdd/2+0.3}
VREFN vrefn 0 {vdd/2-0.3}
VIN in 0 0.6

XSAMPLE in in bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 vcmi vcmi vcmi off on on off off on vdd 0 sampler1
EBP bp_drive 0 in 0 1
VBP bp_drive bp0 0.01
RBP1 bp1 in 1
RBP2 bp2 in 1
RBP3 bp3 in 1
RBN0 bn0 in 1
RBN1 bn1 in 1
RBN2 bn2 in 1
RBN3 bn3 in 1

XDAC on off off off dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vrefp vrefn on off vdd 0 dac
EHIGH high_drive 0 vrefp 0 1
VHIGH high_drive dp0 -0.01
ELOW low_drive 0 vrefn 0 1
VLOW low_drive dn0 0.01
RD1 dp1 vrefn 1
RD2 dp2 vrefn 1
RD3 dp3 vrefn 1
RD5 dn1 vrefp 1
RD6 dn2 vrefp 1
RD7 dn3 vrefp 1

.control
set num_threads=1
op
let ron_vrefp_kohm = 0.01/abs(i(VHIGH))/1e3
let ron_vrefn_kohm = 0.01/abs(i(VLOW))/1e3
echo "dac_ron_vrefp_kohm = $&ron_vrefp_kohm"
echo "dac_ron_vrefn_kohm = $&ron_vrefn_kohm"
dc VIN 0.27 0.87 0.01
let ron = 0.01/abs(i(VBP))
let tg_ron_max_kohm = vecmax(ron)/1e3
echo "tg_ron_max_kohm = $&tg_ron_max_kohm"
.endc
.end
