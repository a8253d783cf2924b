[[corner]]
name = "ss_cold"
process = "ss"

[[spec]]
name = "precision_w01"
figure = "staircase.iout_w01"
samples = 3
