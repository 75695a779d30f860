* annbuf_ota open-loop gain in unity feedback, Middlebrook injection at out

.include bench_env.spice

.param speed=1 vcm=0.35

Vdd vdd 0 {vdd}
Vlogic dvdd 0 {vdd}

Vsrc src 0 {vcm}
Xsource src in 0 bench_source

* control pins, trim off, mid-scale code
Vspeed speed_in 0 {speed*vdd}
Vlow low_in 0 0
Vhigh high_in 0 {vdd}
Xspeed speed_in speed dvdd 0 bench_logic
Xtrim low_in trim dvdd 0 bench_logic
Xcode4 high_in code4 dvdd 0 bench_logic
Xcode3 low_in code3 dvdd 0 bench_logic
Xcode2 low_in code2 dvdd 0 bench_logic
Xcode1 low_in code1 dvdd 0 bench_logic
Xcode0 low_in code0 dvdd 0 bench_logic

Xbias vdd 0 speed vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac annbuf_bias
Xdac vdd 0 vbp_dac trim code4 code3 code2 code1 code0 foldl foldr annbuf_dac

* out fed straight back to inm, the loop broken by the voltage and current probes
Xdut vdd 0 in fb out speed vbp_tail vbn_fold vbn_casc vbp_casc foldl foldr boost boost annbuf_ota
Vprobe fb out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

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
