* discas pixel column
.subckt column col fd fd_off vcas rst rst_b shr shs caprst az azhold ibias vrst vr_out vs_out vdd vss
xpix colp fd vcas rst rst_b vdd vss gmcell
* col to selected fd coupling, estimated for a shielded fd
ccoup colp fd 0.01f
xrows colp col fd_off vdd vss colwire
xcore col ibias vrst shr shs caprst az azhold vr_out vs_out vdd vss colcore
.ends column

* unselected rows and the column line between the selected pixel and the core
.subckt colwire colp col fd_off vdd vss
xoff colp fd_off vdd vss offrows
* 2.56 mm of metal 2, estimated, with the selected pixel at the far end
rwire1 colp colm 400
rwire2 colm col 400
cwire1 colp vss 150f
cwire2 colm vss 250f
cwire3 col vss 100f
.ends colwire

* unselected rows: rs at vdd, rst low, fd at a reset level
.subckt offrows col fd_off vdd vss
xoff col fd_off vdd vss vdd vdd vss gmcell rows=255
.ends offrows
