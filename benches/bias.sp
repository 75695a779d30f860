* annbuf bias block start-up from a supply ramp, loaded by the amplifier and the DAC

.include ../spice/annbuf.spice
.include bench_env.spice

.param ramp_us=1 speed=1 vcm=0.35 vtail=0.8
.param tramp={ramp_us*1u} tstop={ramp_us*1u + 20u}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic dvdd 0 pwl(0 0 {tramp} {vdd})

Vsrc src 0 {vcm}
Xsource src in 0 bench_source

* range select and a mid-scale code
Vspeed speed_in 0 pwl(0 0 {tramp} {speed*vdd})
Vlow low_in 0 0
Vhigh high_in 0 pwl(0 0 {tramp} {vdd})
Xspeed speed_in fast dvdd 0 bench_logic
Xtrim low_in trim dvdd 0 bench_logic
Xcode4 high_in code4 dvdd 0 bench_logic
Xcode3 low_in code3 dvdd 0 bench_logic
Xcode2 low_in code2 dvdd 0 bench_logic
Xcode1 low_in code1 dvdd 0 bench_logic
Xcode0 low_in code0 dvdd 0 bench_logic

* bias block, amplifier as a follower, and DAC, joined as in annbuf_core
Xbias vdd 0 fast vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac annbuf_bias
Xota vdd 0 in out out fast vbp_tail vbn_fold vbn_casc vbp_casc foldl foldr boost boost annbuf_ota
Xdac vdd 0 vbp_dac trim code4 code3 code2 code1 code0 foldl foldr annbuf_dac
Xadc out cs low_in dvdd 0 bench_adc

* The amplifier's tail can't be probed inside its extraction, so a copy of MT0 (same size, gate on vbp_tail)
* has its drain held at the tail's working level. Its current is the tail bias current, and it adds only a
* gate to vbp_tail, as a fifth tail leg would. The level follows the supply while the supply is below it,
* so that the drain junction never conducts during the ramp.
XMcopy tcopy vbp_tail vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
Vtail tcopy held 0
Bheld held 0 v=min({vtail}, v(vdd))

.tran 1n {tstop} 0 {tramp/200}

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vdd) i(Vtail)
.endc

.end
