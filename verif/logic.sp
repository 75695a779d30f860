* annbuf trim search around the buffer model
.include "$header"
.include "$root/benches/bench_env.spice"
.include "$stdcells"

.control
pre_osdi $model
.endc

* supplies, fast range
Vdd vdd 0 {vdd}
Vlogic dvdd 0 {vdd}
Vspeed speed 0 {vdd}

* input and its 1 kOhm source
Vsrc src 0 $level
Xsource src in 0 bench_source

* reset, then one start pulse, through kit inverters
$reset
Xreset reset_in rst_n dvdd 0 bench_logic
$start
Xstart start_in start dvdd 0 bench_logic

* trim search in Verilator
$search

* buffer and slicer
.model buffer annbuf_va vos=$offset lsb=$lsb vth=$threshold
Ndut vdd 0 in out speed trim_a open_a code4_a code3_a code2_a code1_a code0_a cmp buffer

.tran 2n $stop 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata $table $columns
.endc
.end
