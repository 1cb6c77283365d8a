* discas unselected rows: their capacitance on col against one row's
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/column.spice

vdd vdd 0 {vdd}
vfdoff fd_off 0 0.6

* the 255 rows of the column, and one row alone, both at col = vrst
xrows colrows fd_off vdd 0 offrows
vrows colrows 0 dc 0.3 ac 1
xone colone fd_off vdd 0 vdd vdd 0 gmcell
vone colone 0 dc 0.3 ac 1

.ac lin 1 1meg 1meg
.control
run
let crows = -imag(i(vrows)) / (2 * pi * 1e6)
let cone = -imag(i(vone)) / (2 * pi * 1e6)
let cap_ff = 1e15 * crows
let row_ff = 1e15 * cone
let ratio = crows / cone
echo offrows_cap_ff = $&cap_ff
echo row_cap_ff = $&row_ff
echo offrows_cap_rows = $&ratio
.endc
.end
