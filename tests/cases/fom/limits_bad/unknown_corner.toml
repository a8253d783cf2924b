[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "precision_w01"
figure = "staircase.iout_w01"
samples = 3
corners = ["tt", "fs"]
