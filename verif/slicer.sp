* annbuf slicer threshold, out swept with trim high
.include "$header"
.include "$slicer"

Vdd vdd 0 {vdd}
Vtrim trim 0 {vdd}
Vout out 0 0
Xslicer vdd 0 trim out cmp annbuf_slicer

.dc Vout 0.1 0.8 0.1m

.control
run
set wr_singlescale
set wr_vecnames
wrdata $table v(cmp)
.endc
.end
