* source law of nfet_01v8 in weak inversion and the 5-bit ladder it splits
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1
.param vdrain=0.9

* one ladder, shunt units W = L = 6 um, series pairs of s * 6 um
.subckt ladder d4 d3 d2 d1 d0 dt g vss s=1
XS4 d4 g vss vss sky130_fd_pr__nfet_01v8 L=6 W=6
XS3 d3 g n2 vss sky130_fd_pr__nfet_01v8 L=6 W=6
XS2 d2 g n3 vss sky130_fd_pr__nfet_01v8 L=6 W=6
XS1 d1 g n4 vss sky130_fd_pr__nfet_01v8 L=6 W=6
XS0 d0 g n5 vss sky130_fd_pr__nfet_01v8 L=6 W=6
XST dt g n5 vss sky130_fd_pr__nfet_01v8 L=6 W=6
XA2 n2 g vss vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XB2 n2 g vss vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XA3 n3 g n2 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XB3 n3 g n2 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XA4 n4 g n3 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XB4 n4 g n3 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XA5 n5 g n4 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
XB5 n5 g n4 vss sky130_fd_pr__nfet_01v8 L=6 W={6*s}
.ends ladder

* single devices, gate and bulk fixed, source swept
vsrc src 0 0
vd6 drain6 0 {vdrain}
vd3 drain3 0 {vdrain}
vg6 gate6 0 0.45
vg3 gate3 0 0.45
XM6 drain6 gate6 src 0 sky130_fd_pr__nfet_01v8 L=6 W=6
XM3 drain3 gate3 src 0 sky130_fd_pr__nfet_01v8 L=3 W=3

* equal series units and narrowed ones, both on the 6 um gate
Xeven de4 de3 de2 de1 de0 det gate6 0 ladder s=1
Xnarrow dn4 dn3 dn2 dn1 dn0 dnt gate6 0 ladder s=0.85
v4_even de4 0 {vdrain}
v3_even de3 0 {vdrain}
v2_even de2 0 {vdrain}
v1_even de1 0 {vdrain}
v0_even de0 0 {vdrain}
vt_even det 0 {vdrain}
v4_narrow dn4 0 {vdrain}
v3_narrow dn3 0 {vdrain}
v2_narrow dn2 0 {vdrain}
v1_narrow dn1 0 {vdrain}
v0_narrow dn0 0 {vdrain}
vt_narrow dnt 0 {vdrain}

.control
set num_threads=1
* other corners: change the .lib section and tempc together
set tempc = 27
option temp = $tempc
define slope(x, y) mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))*(x - mean(x)))

* gates for 50 nA at zero source
dc vg6 0 1 0.5m
let current6 = -i(vd6)
if vecmax(current6) lt 50n
  echo error: the 6 um device never reaches 50 nA
  quit 1
end
meas dc vgate6 find v(gate6) when current6=50n
set vgate6 = "$&vgate6"
dc vg3 0 1 0.5m
let current3 = -i(vd3)
if vecmax(current3) lt 50n
  echo error: the 3 um device never reaches 50 nA
  quit 1
end
meas dc vgate3 find v(gate3) when current3=50n
set vgate3 = "$&vgate3"
alter vg6 dc = $vgate6
alter vg3 dc = $vgate3

* source sweep and fit of I ~ exp(-a Vs / UT)
dc vsrc 0 0.15 1m
let ut = 8.617333e-5*($tempc + 273.15)
let vs = v(src)
let current6 = -i(vd6)
let current3 = -i(vd3)
let a6 = -ut*slope(vs, ln(current6))
let a3 = -ut*slope(vs, ln(current3))
let a6_first10mv = -ut*(ln(current6[10]) - ln(current6[0]))/(vs[10] - vs[0])
let a6_last10mv = -ut*(ln(current6[150]) - ln(current6[140]))/(vs[150] - vs[140])
let a3_first10mv = -ut*(ln(current3[10]) - ln(current3[0]))/(vs[10] - vs[0])
let a3_last10mv = -ut*(ln(current3[150]) - ln(current3[140]))/(vs[150] - vs[140])
echo temperature $tempc C, gate6 $vgate6 V, gate3 $vgate3 V
print ut a6 a6_first10mv a6_last10mv
print a3 a3_first10mv a3_last10mv

* ladder branches, weights 16 to 1, and the 15 to 16 step
op
foreach side even narrow
  let id4 = -i(v4_$side)
  let id3 = -i(v3_$side)
  let id2 = -i(v2_$side)
  let id1 = -i(v1_$side)
  let id0 = -i(v0_$side)
  let idt = -i(vt_$side)
  let total = id4 + id3 + id2 + id1 + id0 + idt
  let lsb = (id4 + id3 + id2 + id1 + id0)/31
  let dnl16 = (id4 - id3 - id2 - id1 - id0)/lsb - 1
  echo ladder $side
  print id4 id3 id2 id1 id0 idt total
  print 100*id4/total 100*id3/total 100*id2/total 100*id1/total 100*id0/total 100*idt/total
  print dnl16
end
.endc
.end
