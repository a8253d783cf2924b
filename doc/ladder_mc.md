# Ladder mismatch Monte Carlo

How much inter-DAC spread does the mismatch of the ladder units leave, and how many bits is that? The budgets in "Calibrated mini-DAC library on SKY130" (section Budgets) rest on three ladder figures: the worst sigma of a current-biased 5-bit ladder is 0.276 element sigmas at code 15, the largest DNL sigma is about 17 element sigmas, and a ladder biased from a shared gate voltage spreads its current by 0.546 element sigmas. The seed paper gives the rule behind the first one. We checked all three with a numpy model, `jestile.ladder`, and compared the result with the resistor-ladder study in "Compact low-power calibration mini-DACs for neural arrays with programmable weights", Section V (Fig. 15 and 16).

## The model

Every unit element is a conductance of 1 + sigma n, with n drawn from a normal distribution. The `w2w` arrangement is our MOS ladder, in which a shunt (a branch or the termination) is one unit and a series element is a parallel pair of units. The `r2r` arrangement is the paper's resistor ladder, in which the unit is a resistor R and a 2R shunt is two units in series. The ladder is solved from the termination up, so a sample costs a few array operations for each bit. The model takes 3 to 9 bits, at least 2 samples and a positive sigma. Each run uses one fixed numpy seed, so the same units are drawn for every arm and every column of the tables.

In the current-biased ladder a fixed current enters the MSB node. In the voltage-biased ladder the MSB node is held at a fixed voltage, which is the MOS ladder under one gate voltage shared by all DACs, and the ladder current follows its own input conductance.

The precision measure is the one of the paper's Section II (equations 1 and 2). D is the worst 6-sigma spread over the codes, as a fraction of full scale, and the precision is log2(1 / D) bits. Sigmas are taken with n - 1, as `signoff` takes them.

## Current-biased ladders

The figures below are the worst sigma over the codes, in percent of full scale, with the bits in parentheses. Each sample is divided by its own full-scale output I(last), as in the paper's normalised staircases and as calibration at the top code does. They were printed by `python -m jestile.ladder` (20000 samples, seed 1, the defaults).

| Bits | 0.1 % | 0.3 % | 1 % | 3 % | 10 % |
|---|---|---|---|---|---|
| 3 | 0.0285 % (9.19) | 0.0854 % (7.61) | 0.285 % (5.87) | 0.855 % (4.29) | 2.88 % (2.53) |
| 4 | 0.0279 % (9.22) | 0.0836 % (7.64) | 0.279 % (5.90) | 0.837 % (4.32) | 2.82 % (2.57) |
| 5 | 0.0275 % (9.24) | 0.0824 % (7.66) | 0.275 % (5.92) | 0.825 % (4.34) | 2.77 % (2.59) |
| 6 | 0.0275 % (9.24) | 0.0826 % (7.66) | 0.275 % (5.92) | 0.827 % (4.33) | 2.78 % (2.58) |
| 7 | 0.0274 % (9.25) | 0.0822 % (7.66) | 0.274 % (5.93) | 0.823 % (4.34) | 2.76 % (2.59) |
| 8 | 0.0272 % (9.26) | 0.0817 % (7.67) | 0.272 % (5.94) | 0.817 % (4.35) | 2.75 % (2.60) |
| 9 | 0.0272 % (9.26) | 0.0815 % (7.68) | 0.272 % (5.94) | 0.816 % (4.35) | 2.74 % (2.61) |

The same command prints the ratios to the element sigma at 1 %. The table keeps the columns that the plan uses.

| Bits | Worst sigma, own full scale | At code | Worst sigma, fixed input | At code | DNL sigma | At step | r2r worst sigma |
|---|---|---|---|---|---|---|---|
| 3 | 0.285 | 4 | 0.313 | 4 | 4.0 | 3 to 4 | 0.227 |
| 4 | 0.279 | 7 | 0.292 | 8 | 8.4 | 7 to 8 | 0.226 |
| 5 | 0.275 | 15 | 0.281 | 16 | 17.0 | 15 to 16 | 0.224 |
| 6 | 0.275 | 32 | 0.279 | 32 | 34.7 | 31 to 32 | 0.223 |
| 7 | 0.274 | 63 | 0.276 | 64 | 69.6 | 63 to 64 | 0.224 |
| 8 | 0.272 | 128 | 0.273 | 128 | 138.9 | 127 to 128 | 0.224 |
| 9 | 0.272 | 256 | 0.272 | 256 | 277.7 | 255 to 256 | 0.221 |

The plan's 0.276 at code 15 is the 5-bit figure with each sample normalised to its own I(31) (0.275 in this run, whose sampling error is about 0.5 %). If the input current is held fixed and the output is divided by the nominal full scale 31/32 instead, the worst code moves to 16 and the figure rises to 0.281. At the 1.36 % unit of the budget they give 0.37 % and 0.38 % of full scale.

The DNL sigma is the sigma of one code step in LSB, with the endpoint LSB I(last) / (2^N - 1) of each sample, divided by the element sigma written as a fraction. The largest is at the MSB step, 17.0 at 5 bits, so a 1.36 % unit gives 0.23 LSB, as in the monotonicity budget. The figure doubles with each bit because the LSB halves.

## Voltage-biased ladders

The same command prints the spread (sigma over mean) of the voltage-biased ladders, in element sigmas. This is the uncalibrated comparison of finding R6 in "Design review of the mini-DAC plan".

| Bits | Whole ladder current | Output at the last code |
|---|---|---|
| 3 | 0.546 | 0.624 |
| 4 | 0.546 | 0.581 |
| 5 | 0.545 | 0.561 |
| 6 | 0.542 | 0.550 |
| 7 | 0.545 | 0.549 |
| 8 | 0.546 | 0.548 |
| 9 | 0.546 | 0.547 |

Propagation of error gives the whole current directly. The sensitivity of the input conductance to a unit is that unit's share of the dissipated power, so the sigma is the root sum of squares of the shares, sqrt(0.300) = 0.548 at 5 bits and 0.5484 at 3 bits. The test suite holds the 3-bit Monte Carlo to this within 1 %. The plan's 0.546 is therefore the whole ladder current. The output at code 31 leaves out the termination and spreads a little more, 0.561 at 5 bits, so a 1.36 % unit gives 0.76 % (4.45 bits) rather than 0.74 % (4.5 bits). The conclusion of the plan does not change, because either figure is better than the 6.8 % (3.9 bits) of the coarse calibrated DAC. This model holds no reference mirror, no gradient and no calibration ladder, which are the parts that the array study adds.

## Comparison with the paper

The paper's Fig. 16 plots the worst 6-sigma spread and the bits of current-biased resistor ladders of 3 to 9 bits against a resistor sigma from 0.1 % to 10 %, and its relation (4) states that the worst output sigma is about one third of the element sigma, whatever the resolution. Our model agrees that the ratio hardly depends on the resolution (0.272 to 0.285 from 3 to 9 bits) or on the element sigma (0.275 at 0.1 % and 0.277 at 10 % for 5 bits). The ratio itself is below one third, 0.27 to 0.29 for our ladder and 0.22 for the paper's arrangement with two units in each 2R. One third is therefore a rounded, pessimistic figure, and our bits are 0.3 bit above the rule's log2(1 / (2 sigma)) for our ladder and 0.6 bit above it for the resistor ladder.

Section VI of the paper reads about 4 bits off Fig. 16 for elements of 2.5 % to 5 %, and our 3 % column gives 4.3 bits. It also asks for about 0.22 % elements for an 8-bit DAC. With our 8-bit ratio of 0.272 the figure is 1 / (256 x 6 x 0.272) = 0.24 %, and the one-third rule would ask for 0.20 %. In Section V the paper sets its resistor sigma to 3.8 % to compare Fig. 15 with the measured and normalised 5-bit staircases of Section III (4.8 %). Scaling the 5-bit r2r ratio of 0.224 to 3.8 % gives a 6-sigma spread of 5.1 % (4.3 bits), close to that measurement. Our own ladder, with single-unit shunts, would give 6.3 % (4.0 bits) from the same units.

## Plot

![Worst 6-sigma spread and bits against element sigma](ladder_mc.png)

The plot is generated by `python -m jestile.study.ladder_mc_plot` (20000 samples, seed 1), which needs the `plot` extra (`python3 -m pip install -e ".[plot]"`). It draws the w2w ladders of 3 to 9 bits, the 5-bit r2r ladder and the one-third rule.
