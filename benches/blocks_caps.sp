Inumo block simulation: the Cu1 elements, Cs2 and the integrating capacitors

* run by python3 -m inumo.sndr_bench through inumo/blocks.py, which puts the corner header and
* the leaf cells ahead of this deck and copies of the top cell's Cf1 and Cf2 after it

.param freq=100k

* supplies and references
Vsupply vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 0.35

* phase 1 top plates closed, input gates and transfer switches open
Vp1r p1r 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2r p2r 0 0
Vinp inp vcm 0
Vinn inn vcm 0
Vsp sp vcmi 0
Vsn sn vcmi 0

* each bottom plate driven on its own, the charge read from the top-plate current into vcmi
Vbp0 bp0 vcm dc 0 ac 1
Vbp1 bp1 vcm dc 0 ac 0
Vbp2 bp2 vcm dc 0 ac 0
Vbp3 bp3 vcm dc 0 ac 0
Vbn0 bn0 vcm dc 0 ac 0
Vbn1 bn1 vcm dc 0 ac 0
Vbn2 bn2 vcm dc 0 ac 0
Vbn3 bn3 vcm dc 0 ac 0
Vtop1 vcmi1 vcmi 0
Xsampler1 inp inn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn vcmi1 p1r p1d p1db p2r vdd 0 sampler1

* sampler2 tracking its input, top plates closed
Vq1 q1 0 {vdd}
Vq1b q1b 0 0
Vq2 q2 0 0
Vq2b q2b 0 {vdd}
Vx1p x1p vcm dc 0 ac 0
Vx1n x1n vcm dc 0 ac 0
Vs2p s2p vcmi 0
Vs2n s2n vcmi 0
Vtop2 vcmi2 vcmi 0
Xsampler2 x1p x1n s2p s2n vcm vcmi2 q1 q1b q1 q1b q2 q2b vdd 0 sampler2

.control
set num_threads=1
let omega = 2*pi*100e3

* Cu1 elements one at a time
alter @vbp0[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bp0 = $&cap"
destroy all
alter @vbp0[acmag] = 0
alter @vbp1[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bp1 = $&cap"
destroy all
alter @vbp1[acmag] = 0
alter @vbp2[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bp2 = $&cap"
destroy all
alter @vbp2[acmag] = 0
alter @vbp3[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bp3 = $&cap"
destroy all
alter @vbp3[acmag] = 0
alter @vbn0[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bn0 = $&cap"
destroy all
alter @vbn0[acmag] = 0
alter @vbn1[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bn1 = $&cap"
destroy all
alter @vbn1[acmag] = 0
alter @vbn2[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bn2 = $&cap"
destroy all
alter @vbn2[acmag] = 0
alter @vbn3[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop1))/omega*1e15
echo "cu1_bn3 = $&cap"
destroy all
alter @vbn3[acmag] = 0

* Cs2 on each side
alter @vx1p[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop2))/omega*1e15
echo "cs2_p_ff = $&cap"
destroy all
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 1
ac lin 1 100k 100k
let cap = mag(i(vtop2))/omega*1e15
echo "cs2_n_ff = $&cap"
destroy all

* top-cell capacitors, each between its own drive and sense sources
alter @vx1n[acmag] = 0
ac lin 1 100k 100k
TOPCELL_CAPACITORS
.endc

.end
