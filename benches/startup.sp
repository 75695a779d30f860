* annbuf start-up from a supply ramp

.include ../spice/annbuf.spice
.include bench_env.spice

.param ramp_us=1 speed=1 vcm=0.35
.param tramp={ramp_us*1u} tstop={ramp_us*1u + 20u}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic dvdd 0 pwl(0 0 {tramp} {vdd})

Vsrc src 0 {vcm}
Xsource src in 0 bench_source

Vspeed speed_in 0 pwl(0 0 {tramp} {speed*vdd})
Vlow low_in 0 0
Vhigh high_in 0 pwl(0 0 {tramp} {vdd})
Xspeed speed_in speed dvdd 0 bench_logic
Xtrim low_in trim dvdd 0 bench_logic
Xopen low_in open dvdd 0 bench_logic
Xcode4 high_in code4 dvdd 0 bench_logic
Xcode3 low_in code3 dvdd 0 bench_logic
Xcode2 low_in code2 dvdd 0 bench_logic
Xcode1 low_in code1 dvdd 0 bench_logic
Xcode0 low_in code0 dvdd 0 bench_logic

Xdut vdd 0 in out speed trim open code4 code3 code2 code1 code0 cmp annbuf
Xadc out cs low_in dvdd 0 bench_adc

.tran 1n {tstop} 0 {tramp/200}

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) i(Vdd) v(out)
.endc

.end
