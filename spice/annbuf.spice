* annbuf top level

* Core with the feedback terminal brought out, so that the loop-gain bench can break the loop at out.
* fb is the feedback gate's output-side terminal and is tied to out in annbuf below. boost (the booster's
* output) and casc (the output cascode's gate) are brought out the same way for the boostloop bench.
.subckt annbuf_core vdd vss in out fb speed trim open code4 code3 code2 code1 code0 cmp boost casc

* range select
* A search always runs in the fast range, whatever speed says, so that the code it finds is the fast range's.
Xrange fast speed trim vdd vss sg13g2_or2_1

* bias and amplifier
Xbias vdd vss fast vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac annbuf_bias
Xota vdd vss in inm out fast vbp_tail vbn_fold vbn_casc vbp_casc foldl foldr boost casc annbuf_ota

* offset trim
Xdac vdd vss vbp_dac trim code4 code3 code2 code1 code0 foldl foldr annbuf_dac

* feedback and trim gates
Xfbsw vdd vss open in fb inm annbuf_fbsw

* slicer
Xslicer vdd vss trim out cmp annbuf_slicer

.ends annbuf_core

.subckt annbuf vdd vss in out speed trim open code4 code3 code2 code1 code0 cmp
Xcore vdd vss in out out speed trim open code4 code3 code2 code1 code0 cmp boost boost annbuf_core
.ends annbuf
