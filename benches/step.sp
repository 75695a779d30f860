* annbuf step response into the ADC switch and 2 pF

.include ../spice/annbuf.spice
.include bench_env.spice

.param speed=1 falling=0
.param vlow=0.30 vhigh=0.40
.param vstart={falling ? vhigh : vlow} vend={falling ? vlow : vhigh}
.param tramp=1u tstep=6u tstop=7.2u

* supplies, the IP's apart from the bench logic
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic dvdd 0 pwl(0 0 {tramp} {vdd})

* input through the 1 kOhm source
Vsrc src 0 pwl(0 {vstart} {tstep} {vstart} {tstep+1n} {vend})
Xsource src in 0 bench_source

* control pins, mid-scale code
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

* switch closed on the sampling capacitor
Xadc out cs low_in dvdd 0 bench_adc

.tran 0.1n {tstop} 5u 0.5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(in) v(cs) i(Vdd)
.endc

.end
