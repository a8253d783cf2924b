* nfet_01v8 unit device in weak inversion: slope factor, source coefficient and drain saturation
.lib @library@ @section@
.option seed=@seed@
.param unit_width=@width@ unit_length=@length@

vdrain drain 0 0.9
vgate gate 0 0
vsource source 0 0
XM drain gate source 0 sky130_fd_pr__nfet_01v8 W={unit_width} L={unit_length}

.control
set num_threads=1
set tempc = @temperature@
option temp = $tempc
define slope(x, y) mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))*(x - mean(x)))
let ut = 8.617333e-5*($tempc + 273.15)
let target = @current@

* gate voltage for the target current, source at 0 V, drain at 0.9 V
dc vgate 0 1 0.5m
let current = -i(vdrain)
if vecmax(current) lt target
  echo error: the device never reaches the target current below a gate voltage of 1 V
  quit 1
end
meas dc gate_voltage find v(gate) when current=target
let gate_low = gate_voltage - 0.01
let gate_high = gate_voltage + 0.01
print ut target
print gate_voltage
* Vectors of this plot vanish with the next analysis, and alter takes an empty value without a word,
* so the gate voltages are kept as strings and the current at the gate is printed for a check.
set gate = "$&gate_voltage"
set low = "$&gate_low"
set high = "$&gate_high"

* slope factor, fit of ln I over the gate voltage +-10 mV
dc vgate $low $high 1m
let current = -i(vdrain)
let n = 1/(ut*slope(v(gate), ln(current)))
let gate_low = v(gate)[0]
let gate_high = v(gate)[20]
let current_low = current[0]
let current_high = current[20]
print n gate_low gate_high current_low current_high

* source coefficient, gate and bulk fixed, source 0 to 0.15 V
alter vgate dc = $gate
dc vsource 0 0.15 1m
let current = -i(vdrain)
let source_voltage = v(source)
let a = -ut*slope(source_voltage, ln(current))
let a_near_zero = -ut*ln(current[10]/current[0])/(source_voltage[10] - source_voltage[0])
let a_near_100mv = -ut*ln(current[105]/current[95])/(source_voltage[105] - source_voltage[95])
let current_source_0mv = current[0]
let current_source_10mv = current[10]
let current_source_95mv = current[95]
let current_source_105mv = current[105]
let current_source_150mv = current[150]
print a a_near_zero a_near_100mv
print current_source_0mv current_source_10mv current_source_95mv current_source_105mv current_source_150mv

* drain saturation, 0 to 0.9 V
dc vdrain 0 0.9 1m
let current = -i(vdrain)
let drain_voltage = v(drain)
let current_drain_200mv = current[200]
let current_drain_900mv = current[900]
let drain_slope = ln(current[900]/current[200])/(drain_voltage[900] - drain_voltage[200])
let level = 0.99*current_drain_900mv
meas dc vds99 find v(drain) when current=level
* knee: 99 % of the straight ln I line through the currents at 0.2 and 0.9 V
let line = current_drain_900mv*exp(drain_slope*(drain_voltage - drain_voltage[900]))
let saturation = current/line
meas dc knee find v(drain) when saturation=0.99 rise=1
print drain_slope vds99 knee current_drain_200mv current_drain_900mv
.endc
.end
