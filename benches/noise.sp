* annbuf input noise, fast range, estimated from .noise

.include ../spice/annbuf.spice
.include bench_env.spice

.param speed=1 vcm=0.35

Vdd vdd 0 {vdd}
Vlogic dvdd 0 {vdd}

Vsrc src 0 dc {vcm} ac 1
Xsource src in 0 bench_source

Vspeed speed_in 0 {speed*vdd}
Vlow low_in 0 0
Vhigh high_in 0 {vdd}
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

* input-referred to the ideal source, so the 1 kOhm source resistor is included
.noise v(cs) Vsrc dec 20 10k 100meg

.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
