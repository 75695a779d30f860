* annbuf_dac span at the input, codes 0 and 31, amplifier in unity feedback by a wire

.include ../spice/annbuf.spice
.include bench_env.spice

* code 0 or 1 sets every code bit low or high
.param vcm=0.35 code=0

Vdd vdd 0 {vdd}
Vlogic dvdd 0 {vdd}

Vsrc src 0 {vcm}
Xsource src in 0 bench_source

* fast range, trim asserted, so the half-LSB unit is steered to foldr as in a search
Vhigh high_in 0 {vdd}
Vcode code_in 0 {code*vdd}
Xspeed high_in speed dvdd 0 bench_logic
Xtrim high_in trim dvdd 0 bench_logic
Xcode4 code_in code4 dvdd 0 bench_logic
Xcode3 code_in code3 dvdd 0 bench_logic
Xcode2 code_in code2 dvdd 0 bench_logic
Xcode1 code_in code1 dvdd 0 bench_logic
Xcode0 code_in code0 dvdd 0 bench_logic

Xbias vdd 0 speed vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac annbuf_bias
Xdac vdd 0 vbp_dac trim code4 code3 code2 code1 code0 foldl foldr annbuf_dac
Xdut vdd 0 in out out speed vbp_tail vbn_fold vbn_casc vbp_casc foldl foldr boost boost annbuf_ota

.control
op
let offset = v(out) - v(in)
set zero = "$&offset"
alterparam code=1
reset
op
let span_mv = 1e3 * ($zero - (v(out) - v(in))) / 2
print span_mv
.endc

.end
