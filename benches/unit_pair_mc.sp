* 200 nfet_01v8 unit pairs with the kit's local mismatch, one gate voltage, drains at 0.9 V
.lib @library@ @section@
.option seed=@seed@
.param unit_width=@width@ unit_length=@length@

vgate gate 0 @gate@
vdrain drain 0 0.9

* every device has its own sense source and draws its own mismatch
.subckt unit_pair drain gate
va drain drain_a 0
vb drain drain_b 0
XA drain_a gate 0 0 sky130_fd_pr__nfet_01v8 W={unit_width} L={unit_length}
XB drain_b gate 0 0 sky130_fd_pr__nfet_01v8 W={unit_width} L={unit_length}
.ends unit_pair

.subckt ten_pairs drain gate
X0 drain gate unit_pair
X1 drain gate unit_pair
X2 drain gate unit_pair
X3 drain gate unit_pair
X4 drain gate unit_pair
X5 drain gate unit_pair
X6 drain gate unit_pair
X7 drain gate unit_pair
X8 drain gate unit_pair
X9 drain gate unit_pair
.ends ten_pairs

.subckt hundred_pairs drain gate
X0 drain gate ten_pairs
X1 drain gate ten_pairs
X2 drain gate ten_pairs
X3 drain gate ten_pairs
X4 drain gate ten_pairs
X5 drain gate ten_pairs
X6 drain gate ten_pairs
X7 drain gate ten_pairs
X8 drain gate ten_pairs
X9 drain gate ten_pairs
.ends hundred_pairs

X0 drain gate hundred_pairs
X1 drain gate hundred_pairs

.control
set num_threads=1
option temp = @temperature@
op
print all
.endc
.end
