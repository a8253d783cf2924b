digimos5 uncalibrated staircase, gate biased from a diode reference

.param ifs=100

* copies for .control, which can't read .param values
.csparam full={ifs}
.csparam high={vdd}

* supplies and output
Vdd vdd 0 {vdd}
Vcas vcas 0 0.74
Vout d 0 0.9

* gate reference, 32 units
.subckt reference_unit d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 L=6 W=3
XM2 d g s s sky130_fd_pr__nfet_01v8 L=6 W=3
.ends reference_unit
.subckt reference_eight d g s
X1 d g s reference_unit
X2 d g s reference_unit
X3 d g s reference_unit
X4 d g s reference_unit
X5 d g s reference_unit
X6 d g s reference_unit
X7 d g s reference_unit
X8 d g s reference_unit
.ends reference_eight
Xref1 g g 0 reference_eight
Xref2 g g 0 reference_eight
Xref3 g g 0 reference_eight
Xref4 g g 0 reference_eight

* The ladder draws about two units' current, so 32 units take 16 times its total.
* Code 31 steers 31/32 of that total to D, hence the factor 512/31 for full scale at ifs.
Iref vdd g {ifs*1e-9*512/31}

Xdut d vdd vdd g vcas 0 b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 0 digimos5

* bits and complements
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbb4 bb4 0 {vdd}
Vbb3 bb3 0 {vdd}
Vbb2 bb2 0 {vdd}
Vbb1 bb1 0 {vdd}
Vbb0 bb0 0 {vdd}

.control
set num_threads=1
let code = 0
repeat 32
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = high*(floor(code/weight) % 2)
    alter vb$bit dc = $&level
    let level = high - level
    alter vbb$bit dc = $&level
    let weight = weight/2
  end
  op
  if code < 10
    set label = w0$&code
  else
    set label = w$&code
  end
  let iout_$label = -100*i(vout)/(full*1e-9)
  print iout_$label
  let code = code + 1
end
.endc
