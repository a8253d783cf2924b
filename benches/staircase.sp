dac5 staircase: trim search, calibration search at full code, then the 32 codes

.param ifs=100
* reference current offset in percent, for the calibration range
.param iref_pct=0
* series trim word, or -1 to search it
.param trim=-1
.param vcas={ifs > 500 ? 0.83 : 0.74}

* copies for .control, which can't read .param values
.csparam full={ifs}
.csparam high={vdd}
.csparam trim={trim}
* the variant's nominal calibration word, from benches/coarse.spice or benches/fine-trim.spice
.csparam nominal={nominal_word}

* supplies, bias and output
Vdd vdd 0 {vdd}
Vcas vcas 0 {vcas}
Vout iout 0 0.9
Vlaw law 0 0
* iref_ratio is the variant's, from benches/coarse.spice or benches/fine-trim.spice, which signoff includes
Iref vdd iref {ifs*1e-9*iref_ratio*(1 + iref_pct/100)}

Xdut iref iout vdd vcas 0 law s1 s0 sb1 sb0 w4 w3 w2 w1 w0 wb4 wb3 wb2 wb1 wb0 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 dac5

* series trim word and its complement, word 0 to start
Vs1 s1 0 0
Vs0 s0 0 0
Vsb1 sb1 0 {vdd}
Vsb0 sb0 0 {vdd}

* output code and its complement, full code to start
Vw4 w4 0 {vdd}
Vw3 w3 0 {vdd}
Vw2 w2 0 {vdd}
Vw1 w1 0 {vdd}
Vw0 w0 0 {vdd}
Vwb4 wb4 0 0
Vwb3 wb3 0 0
Vwb2 wb2 0 0
Vwb1 wb1 0 0
Vwb0 wb0 0 0

* calibration code and its complement
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vcb4 cb4 0 {vdd}
Vcb3 cb3 0 {vdd}
Vcb2 cb2 0 {vdd}
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 {vdd}

* Every operating point of this cell needs gmin stepping from the zero start, so the plain Newton attempt
* before it is skipped; it only cost time.
.option noopiter

.control
set num_threads=1

* Every vector is made before the first op, here or in the search: one made after an analysis lives in that
* analysis's plot and is lost at the next op.
let steps = vector(32)
let code = 0
let weight = 16
let level = 0
let lsb = 0
let step = 0
let monotonic = 1
let dnl_max = 0
let inl_max = 0

* The trim and calibration searches are shared by the dac5 benches. ngspice looks for the script on
* its sourcepath, which signoff's start-up file sets to the project's root, so a run folder finds it.
source benches/dac5_search.ngs

* the staircase, in percent of the specified full scale
let code = 0
repeat 32
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = high*(floor(code/weight) % 2)
    alter vw$bit dc = $&level
    let level = high - level
    alter vwb$bit dc = $&level
    let weight = weight/2
  end
  op
  let steps[code] = -100*i(vout)/target
  let code = code + 1
end

* endpoint LSB, I(31)/31
let lsb = steps[31]/31
let inl_max = abs(steps[0]/lsb)
let code = 1
repeat 31
  let step = steps[code] - steps[code - 1]
  if step <= 0
    let monotonic = 0
  end
  if abs(step/lsb - 1) > dnl_max
    let dnl_max = abs(step/lsb - 1)
  end
  if abs(steps[code]/lsb - code) > inl_max
    let inl_max = abs(steps[code]/lsb - code)
  end
  let code = code + 1
end
* gate and branch drain voltages of the output ladder, at the last code, for the ladder model
let gate_v = v(iref)
let drain_vt = v(xdut.out_dt)
print gate_v
print drain_vt
foreach bit 4 3 2 1 0
  let drain_v$bit = v(xdut.out_d$bit)
  print drain_v$bit
end

print trim_word
print cal_word
print cal_found
print monotonic
print dnl_max
print inl_max

let code = 0
repeat 32
  if code < 10
    set label = w0$&code
  else
    set label = w$&code
  end
  let iout_$label = steps[code]
  print iout_$label
  let code = code + 1
end
.endc
