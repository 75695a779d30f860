* annbuf range change while buffering into the ADC switch and 2 pF

.include ../spice/annbuf.spice
.include bench_env.spice

.param rising=1 code=16 double=0
.param tramp=1u tedge=4u tstop=5.5u
.param before={rising ? 0 : 1} after={rising ? 1 : 0}
.param bit4={floor(code/16)} bit3={floor(code/8) - 2*floor(code/16)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}

* supplies, the IP's apart from the bench logic
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic dvdd 0 pwl(0 0 {tramp} {vdd})

* input held through the 1 kOhm source
Vsrc src 0 0.35
Xsource src in 0 bench_source

* speed changes once the slow or fast range has settled, and with double = 1 changes back 100 ns later,
* before the lines' drive has ended
.param last={double ? before : after}
Vspeed speed_in 0 pwl(0 0 {tramp} {before*vdd} {tedge} {before*vdd} {tedge+1n} {after*vdd}
+ {tedge+100n} {after*vdd} {tedge+101n} {last*vdd})
Vlow low_in 0 0
Vc4 c4_in 0 pwl(0 0 {tramp} {bit4*vdd})
Vc3 c3_in 0 pwl(0 0 {tramp} {bit3*vdd})
Vc2 c2_in 0 pwl(0 0 {tramp} {bit2*vdd})
Vc1 c1_in 0 pwl(0 0 {tramp} {bit1*vdd})
Vc0 c0_in 0 pwl(0 0 {tramp} {bit0*vdd})
Xspeed speed_in speed dvdd 0 bench_logic
Xtrim low_in trim dvdd 0 bench_logic
Xopen low_in open dvdd 0 bench_logic
Xcode4 c4_in code4 dvdd 0 bench_logic
Xcode3 c3_in code3 dvdd 0 bench_logic
Xcode2 c2_in code2 dvdd 0 bench_logic
Xcode1 c1_in code1 dvdd 0 bench_logic
Xcode0 c0_in code0 dvdd 0 bench_logic

Xdut vdd 0 in out speed trim open code4 code3 code2 code1 code0 cmp annbuf

* switch closed on the sampling capacitor
Xadc out cs low_in dvdd 0 bench_adc

.tran 0.1n {tstop} 3.5u 0.5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata range.txt v(speed) v(cs)
.endc

.end
