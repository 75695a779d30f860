* annbuf loop gain, Middlebrook injection at out

.include ../spice/annbuf.spice
.include bench_env.spice

.param speed=1 closed=1 vcm=0.35

Vdd vdd 0 {vdd}
Vlogic dvdd 0 {vdd}

Vsrc src 0 {vcm}
Xsource src in 0 bench_source

Vspeed speed_in 0 {speed*vdd}
Vhold hold_in 0 {(1-closed)*vdd}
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

* loop broken between out and the feedback gate, voltage probe and current probe
Xdut vdd 0 in out fb speed trim open code4 code3 code2 code1 code0 cmp boost boost annbuf_core
Vprobe fb out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

Xadc out cs hold_in dvdd 0 bench_adc_held

.control
op
print v(out) v(in)
ac dec 40 100 10g
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 40 100 10g
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt real(ac1.v(out)) imag(ac1.v(out)) real(ac1.v(fb)) imag(ac1.v(fb)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
.endc

.end
