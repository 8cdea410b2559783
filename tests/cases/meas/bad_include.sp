include of a file that is not there
.include no_such_cells.spice
r1 a 0 1k
.end
