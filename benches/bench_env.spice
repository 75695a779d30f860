* annbuf bench environment

* 1 kOhm source impedance, kit poly resistor
.subckt bench_source src in vss
* rppd 1 um wide, 3.62 um long is 1.00 kOhm at res_typ
XRsource src in vss rppd w=1u l=3.62u b=0 m=1
.ends bench_source

* ADC sampling switch and 2 pF capacitor
* hold high opens the switch, through the kit inverter on its gate
.subckt bench_adc out cs hold vdd vss
Xdriver gate hold vdd vss sg13g2_inv_4
XMswitch out gate cs vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
* 36.5 um square of MIM at 1.5 fF/um2 is 2.0 pF
XCsample cs vss cap_cmim w=36.5u l=36.5u m=1
.ends bench_adc

* The same, with the converter holding its capacitor while the switch is open, so cs has a DC level in AC
* benches. Left floating, it kept ngspice's gmin and source stepping from the operating point.
.subckt bench_adc_held out cs hold vdd vss
Xadc out cs hold vdd vss bench_adc
Xhold hold held vdd vss bench_logic
XMdischarge cs held vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends bench_adc_held

* digital input through two kit inverters, for real edges and drive
.subckt bench_logic a y vdd vss
Xfirst mid a vdd vss sg13g2_inv_1
Xsecond y mid vdd vss sg13g2_inv_2
.ends bench_logic
