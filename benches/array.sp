array experiment: rows of digi-MOS ladders and calibrated pairs, one mismatch draw a row

* The study puts the model library, the seed, the temperature, vdd, the extracted rows and the generated row
* netlist (instances, ammeters, references, the ladder positions and the part to run) between this title and the
* rest. Part 1 biases the row of 6 um ladders in each of its arms, part 2 steps the row of small units, part 3
* calibrates and steps one row of pairs, part 4 steps the 6 um row on a gate voltage held from the typical run.

.param ifs=100

* copies for .control, which can't read .param values
.csparam full={ifs}

* threshold gradients along the row, V/um
.csparam gradient_low=1e-6
.csparam gradient_high=1e-5

* supplies; every drain sits at 0.9 V
Vdd vdd 0 {vdd}
Vcas vcas 0 0.74
Vdrain drain 0 0.9
Vlaw law 0 0

* series trim word of every pair held at 0, the kit's law at 100 nA
Vs1 s1 0 0
Vs0 s0 0 0
Vsb1 sb1 0 {vdd}
Vsb0 sb0 0 {vdd}

* The output code is one swept voltage that behavioural sources decode into the bits shared by every ladder and
* pair, so that a staircase is one dc sweep and each code starts from the last one's solution.
Vcode code 0 31
Bb4 b4 0 V = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bb3 b3 0 V = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bb2 b2 0 V = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bb1 b1 0 V = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bb0 b0 0 V = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Bbb4 bb4 0 V = {vdd} - v(b4)
Bbb3 bb3 0 V = {vdd} - v(b3)
Bbb2 bb2 0 V = {vdd} - v(b2)
Bbb1 bb1 0 V = {vdd} - v(b1)
Bbb0 bb0 0 V = {vdd} - v(b0)

* the calibration word that every pair adds to its own offset
Vword word 0 0

* reference and copy devices, one ladder unit each (two fingers)
.subckt reference_unit d g s w=3 l=6
XM1 d g s s sky130_fd_pr__nfet_01v8 L={l} W={w}
XM2 d g s s sky130_fd_pr__nfet_01v8 L={l} W={w}
.ends reference_unit
.subckt reference_eight d g s w=3 l=6
X1 d g s reference_unit w={w} l={l}
X2 d g s reference_unit w={w} l={l}
X3 d g s reference_unit w={w} l={l}
X4 d g s reference_unit w={w} l={l}
X5 d g s reference_unit w={w} l={l}
X6 d g s reference_unit w={w} l={l}
X7 d g s reference_unit w={w} l={l}
X8 d g s reference_unit w={w} l={l}
.ends reference_eight

.control
set num_threads=1

* Every vector is made here, before the first analysis: one made after an analysis lives in that analysis's plot
* and is lost at the next.
let ladder_total = full*1e-9*32/31
let slope = 0.035
let offset = 0*vector(ladders)
let target = 0*vector(ladders)
let k = 0
let j = 0
let code = 0
let word = 0
let best = 0
let value = 0
let total = 0
let residual = 0
let gradient = 0

if part = 1
* the arms of the 6 um row, each in its own staircase
  foreach arm plain low high forced copied
    strcmp plain $arm plain
    strcmp low $arm low
    strcmp high $arm high
    strcmp forced $arm forced
    strcmp copied $arm copied

*   gate offsets: none, or a linear threshold gradient about the row's centre
    let gradient = 0
    if $low = 0
      let gradient = gradient_low
    end
    if $high = 0
      let gradient = gradient_high
    end
    let k = 0
    repeat $&ladders
      let offset[k] = -gradient*ypos$&k
      let value = offset[k]
      alter vag$&k dc = $&value
      let k = k + 1
    end

*   single units on the common gate, at full code
    if $plain = 0
      op
      let value = v(gate)
      echo "gate plain $&value"
      let k = 0
      repeat $&units
        let value = i(vdu$&k)
        echo "unit $&k $&value"
        let k = k + 1
      end
    end

*   Current bias: each ladder's whole current is forced to the reference, or to its own mirror copy, by stepping
*   its gate offset on the weak-inversion slope.
    if $forced = 0 | $copied = 0
      op
      let k = 0
      repeat $&ladders
        let target[k] = ladder_total
        if $copied = 0
          let target[k] = i(vcm$&k)
        end
        let value = i(vad$&k) + i(var$&k)
        echo "total $arm $&k $&value"
        let k = k + 1
      end
      repeat 6
        let k = 0
        repeat $&ladders
          let total = i(vad$&k) + i(var$&k)
          let offset[k] = offset[k] + slope*ln(target[k]/total)
          let value = offset[k]
          alter vag$&k dc = $&value
          let k = k + 1
        end
        op
      end
      let residual = 0
      let k = 0
      repeat $&ladders
        let total = i(vad$&k) + i(var$&k)
        let value = abs(total/target[k] - 1)
        if value > residual
          let residual = value
        end
        let value = target[k]
        echo "target $arm $&k $&value"
        let value = offset[k]
        echo "offset $arm $&k $&value"
        let k = k + 1
      end
      echo "residual $arm $&residual"
    end

    dc vcode 0 31 1
    let k = 0
    repeat $&ladders
      let code = 0
      repeat 32
        let column = i(vad$&k)
        let value = column[code]
        echo "array $arm $&k $&code $&value"
        let code = code + 1
      end
      let k = k + 1
    end
  end
end

if part = 2
* the row of small units on its own reference
  dc vcode 0 31 1
  let k = 0
  repeat $&ladders
    let code = 0
    repeat 32
      let column = i(vsd$&k)
      let value = column[code]
      echo "array small $&k $&code $&value"
      let code = code + 1
    end
    let k = k + 1
  end
end

if part = 3
* calibration search at full code: every pair steps through the 32 words together
  if fine = 1
    set row = fine
  else
    set row = coarse
  end
  dc vword 0 31 1
  let j = 0
  repeat $&pairs
    let best = 0
    let word = 0
    repeat 32
      let column = i(vpout$&j)
      let value = column[word]
      echo "calibration $row $&j $&word $&value"
      if abs(value - full*1e-9) < abs(total - full*1e-9) | word = 0
        let best = word
        let total = value
      end
      let word = word + 1
    end
    echo "word $row $&j $&best"
    alter vpw$&j dc = $&best
    let j = j + 1
  end
  alter vword dc = 0

* the calibrated pairs
  dc vcode 0 31 1
  let j = 0
  repeat $&pairs
    let code = 0
    repeat 32
      let column = i(vpout$&j)
      let value = column[code]
      echo "array $row $&j $&code $&value"
      let code = code + 1
    end
    let j = j + 1
  end
end

if part = 4
* one gate voltage, held from the typical run
  dc vcode 0 31 1
  let k = 0
  repeat $&ladders
    let code = 0
    repeat 32
      let column = i(vad$&k)
      let value = column[code]
      echo "array held $&k $&code $&value"
      let code = code + 1
    end
    let k = k + 1
  end
end
.endc
