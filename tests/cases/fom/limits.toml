# Small locked limits for the four-code runs beside this file. Figures are in percent of full scale.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "monotonic"
figure = "staircase.monotonic"
min = 1
samples = 3
corners = ["tt", "ss_cold"]

[[spec]]
name = "dnl"
figure = "staircase.dnl_max"
max = 0.5
unit = "LSB"
corners = ["tt"]

[[spec]]
name = "precision_w01"
figure = "staircase.iout_w01"
statistic = "sigma"
max = 2.0833
samples = 3
corners = ["tt", "ss_cold"]
unit = "% of full scale"

[[spec]]
name = "precision_w02"
figure = "staircase.iout_w02"
statistic = "sigma"
max = 2.0833
samples = 3
corners = ["tt", "ss_cold"]
unit = "% of full scale"

[[spec]]
name = "precision_w03"
figure = "staircase.iout_w03"
statistic = "sigma"
max = 2.0833
samples = 3
corners = ["tt", "ss_cold"]
unit = "% of full scale"

[[spec]]
name = "fs_mean"
figure = "staircase.iout_w03_mean"
samples = 5
corners = ["ff_hot"]
unit = "% of full scale"
about = "mean full scale over the samples"

# the uncalibrated rows run at the typical corner only; tt takes the larger count of the two rows naming it

[[spec]]
name = "uncalibrated_spread"
figure = "uncalibrated.iout_w03"
statistic = "sigma/mean"
samples = 3

[[spec]]
name = "uncalibrated_w01"
figure = "uncalibrated.iout_w01"
statistic = "sigma"
samples = 2

[[spec]]
name = "hold_w03"
figure = "uncalibrated.iout_w03"
statistic = "sigma"
max = 2.0833
samples = 2
at = {ifs = [10, 1000]}
unit = "% of full scale"
