* discas column core: sink, sample-and-hold bank and output buffers
.include sink.spice
.include shbank.spice
.include buffer.spice

.subckt colcore col ibias vrst shr shs caprst az azhold vr_out vs_out vdd vss
xsink col ibias vbp az azhold vdd vss sink
xbank col vrst shr shs caprst cr cs vdd vss shbank
xbufr cr vr_out vbp vdd vss buffer
xbufs cs vs_out vbp vdd vss buffer
.ends colcore
