dac5 staircase: calibration search at full code, then the 32 codes

.param ifs=100
* reference current offset in percent, for the calibration range
.param iref_pct=0
.param vcas={ifs > 500 ? 0.83 : 0.74}

* copies for .control, which can't read .param values
.csparam full={ifs}
.csparam high={vdd}

* supplies, bias and output
Vdd vdd 0 {vdd}
Vcas vcas 0 {vcas}
Vout iout 0 0.9
Vlaw law 0 0
* iref_ratio is the variant's, from benches/coarse.spice or benches/fine-trim.spice, which signoff includes
Iref vdd iref {ifs*1e-9*iref_ratio*(1 + iref_pct/100)}

Xdut iref iout vdd vcas 0 law w4 w3 w2 w1 w0 wb4 wb3 wb2 wb1 wb0 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 dac5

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

* Every vector is made here, before the first op: one made after an analysis lives in that analysis's plot and is
* lost at the next op.
let target = full*1e-9
let scale = vector(32)
let measured = 0*vector(32)
let below = -1
let above = 32
let bisecting = 0
let next = 0
let steps = vector(32)
let word = 0
let code = 0
let weight = 16
let level = 0
let cal_word = 0
let cal_found = 0
let lsb = 0
let step = 0
let monotonic = 1
let dnl_max = 0
let inl_max = 0

* Calibration search at full code. The full scale falls as the word rises, so a bisection finds the last word
* whose full scale is at or above the target in at most six operating points. The words next to that bracket are
* read too, so that a local step back of the calibration ladder cannot hide a nearer word.
let below = -1
let above = 32
repeat 10
  let word = -1
  let bisecting = 0
  if above - below > 1
    let word = floor((below + above)/2)
    let bisecting = 1
  else
    let next = below + 2
    repeat 4
      if next >= 0 & next <= 31
        if measured[next] = 0
          let word = next
        end
      end
      let next = next - 1
    end
  end
  if word >= 0
    let weight = 16
    foreach bit 4 3 2 1 0
      let level = high*(floor(word/weight) % 2)
      alter vc$bit dc = $&level
      let level = high - level
      alter vcb$bit dc = $&level
      let weight = weight/2
    end
    op
    let scale[word] = -i(vout)
    let measured[word] = 1
    if bisecting = 1
      if scale[word] >= target
        let below = word
      else
        let above = word
      end
    end
  end
end

* the word nearest the target, and whether two neighbours bracket it
let cal_word = -1
let word = 0
repeat 32
  if measured[word] = 1
    if cal_word < 0
      let cal_word = word
    end
    if abs(scale[word] - target) < abs(scale[cal_word] - target)
      let cal_word = word
    end
    if word > 0
      if measured[word - 1] = 1
        if (scale[word - 1] - target)*(scale[word] - target) <= 0
          let cal_found = 1
        end
      end
    end
  end
  let word = word + 1
end
let weight = 16
foreach bit 4 3 2 1 0
  let level = high*(floor(cal_word/weight) % 2)
  alter vc$bit dc = $&level
  let level = high - level
  alter vcb$bit dc = $&level
  let weight = weight/2
end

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
