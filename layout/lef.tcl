# distamp core abstract
set cell da_core
set gds build/gds/$cell.gds
set lef build/lef/$cell.lef
if {[info exists env(LEF_CELL)]} { set cell $env(LEF_CELL) }
if {[info exists env(LEF_GDS)]} { set gds $env(LEF_GDS) }
if {[info exists env(LEF_OUT)]} { set lef $env(LEF_OUT) }

# refuse a missing GDS
# Magic would otherwise create an empty cell and write a LEF of it.
if {![file exists $gds]} {
    puts stderr "lef: error: $gds: no such file"
    exit 1
}

# read the drawn core
gds readonly true
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "lef: error: $gds holds no cell $cell"
    exit 1
}
load $cell
select top cell

# make every label a port, or the LEF has no PIN
port makeall

# write the pins and each layer's own obstructions
# With -hide, which covers the rest with one obstruction, Magic ran for minutes on the strip without finishing.
lef write $lef
puts "lef: wrote $lef"
quit -noprompt
