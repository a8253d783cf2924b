# LEF abstract of one cell from its GDS, in Magic; python -m jestile.views.lef sets gds, cell, ports and out first
gds read $gds
load $cell
select top cell

# direction and use of every pin
foreach port $ports {
    lassign $port name direction use
    port $name class $direction
    port $name use $use
}

# jestile.views.lef then replaces the pin shapes and the obstructions with ones taken from the layout
lef write $out -hide
quit -noprompt
