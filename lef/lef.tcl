# LEF abstract of one cell from its GDS, in Magic; python -m jestile.views.lef sets gds, cell and out first
gds read $gds
load $cell
select top cell

# obstruction over everything but the pins, so a router keeps off the cell's inner wiring
lef write $out -hide
quit -noprompt
