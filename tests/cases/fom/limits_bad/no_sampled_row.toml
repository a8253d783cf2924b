[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "precision_w01"
figure = "staircase.iout_w01"
max = 2.0833
corners = ["tt"]

[[spec]]
name = "monotonic"
figure = "staircase.monotonic"
samples = 3
corners = ["tt"]

[[spec]]
name = "uncalibrated_spread"
figure = "uncalibrated.iout_w03"
samples = 3
