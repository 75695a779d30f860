// annbuf behavioural model, ports in the order of the annbuf subcircuit

`include "constants.vams"
`include "disciplines.vams"

module annbuf_va(vdd, vss, in, out, speed, trim, open, code4, code3, code2, code1, code0, cmp);
    inout vdd, vss, in, out, speed, trim, open, code4, code3, code2, code1, code0, cmp;
    electrical vdd, vss, in, out, speed, trim, open, code4, code3, code2, code1, code0, cmp;
    electrical lag;

    // Defaults: the fit at the typical corner on the extracted amplifier (make model-check CORNER=typ)

    // input stage, fast and slow range
    parameter real gm_fast = 981.6e-6 from (0:inf);
    parameter real gm_slow = 332.3e-6 from (0:inf);
    parameter real islew_rise_fast = 86.99e-6 from (0:inf);
    parameter real islew_fall_fast = 98.39e-6 from (0:inf);
    parameter real islew_rise_slow = 24.24e-6 from (0:inf);
    parameter real islew_fall_slow = 24.9e-6 from (0:inf);

    // output node and second pole
    parameter real rout_fast = 2.653e6 from (0:inf);
    parameter real rout_slow = 9.957e6 from (0:inf);
    parameter real cout = 2.515e-12 from (0:inf);
    parameter real cin = 62.29e-15 from [0:inf);
    parameter real fp2_fast = 191.3e6 from (0:inf);
    parameter real fp2_slow = 102.1e6 from (0:inf);
    // out level of the fit, where the output conductance pulls and where vos holds exactly
    parameter real vzero = 0.35;
    parameter real swing_low = 43.26e-3 from [0:inf);
    parameter real swing_high = 84.28e-3 from [0:inf);

    // offset and trim
    parameter real vos = -89.37e-6;
    parameter real vshift = 181.5e-6;
    parameter real lsb = 785.1e-6 from [0:inf);
    parameter real lsb_slow = 598.5e-6 from [0:inf);
    parameter real vth = 0.4257;

    // supply
    parameter real idd_fast = 288.6e-6 from [0:inf);
    parameter real idd_slow = 104.9e-6 from [0:inf);

    // Smoothing widths and the slicer's drive. These are numerical, not fitted.
    parameter real vlogic = 30e-3 from (0:inf);
    parameter real vslice = 2e-3 from (0:inf);
    parameter real vclamp = 10e-3 from (0:inf);
    parameter real gclamp = 10e-3 from (0:inf);
    parameter real rcmp = 2e3 from (0:inf);
    parameter real ccmp = 5e-15 from [0:inf);

    // Scale of the lag node, so that its voltage sits near 0.1 V and the simulator's voltage tolerance fits it
    localparam real rlag = 1e3;

    real supply, half, s_speed, s_trim, s_open, fast, code;
    real gm, islew_rise, islew_fall, rout, tau2, idd, lsb_range, offset;
    real inm, vd, drive, top, bottom, x_top, x_bottom, clamp_top, clamp_bottom, cmp_target;

    analog function real level;
        input v, mid, width;
        real v, mid, width;
        level = 0.5 * (1 + tanh((v - mid) / width));
    endfunction

    analog function real softplus;
        input x;
        real x;
        if (x > 0)
            softplus = x + ln(1 + exp(-x));
        else
            softplus = ln(1 + exp(x));
    endfunction

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // digital pins against vdd/2
        s_speed = level(V(speed, vss), half, vlogic);
        s_trim = level(V(trim, vss), half, vlogic);
        s_open = level(V(open, vss), half, vlogic);
        code = 16 * level(V(code4, vss), half, vlogic) + 8 * level(V(code3, vss), half, vlogic)
             + 4 * level(V(code2, vss), half, vlogic) + 2 * level(V(code1, vss), half, vlogic)
             + level(V(code0, vss), half, vlogic);

        // range select, fast while speed or trim is high
        fast = 1 - (1 - s_speed) * (1 - s_trim);
        gm = gm_slow + fast * (gm_fast - gm_slow);
        islew_rise = islew_rise_slow + fast * (islew_rise_fast - islew_rise_slow);
        islew_fall = islew_fall_slow + fast * (islew_fall_fast - islew_fall_slow);
        rout = 1 / (1 / rout_slow + fast * (1 / rout_fast - 1 / rout_slow));
        tau2 = (1 - fast) / (`M_TWO_PI * fp2_slow) + fast / (`M_TWO_PI * fp2_fast);
        idd = idd_slow + fast * (idd_fast - idd_slow);
        lsb_range = lsb_slow + fast * (lsb - lsb_slow);

        // Offset with the DAC: code c steers c units to foldl and 31 - c to foldr, and the half-LSB unit goes
        // to foldr while trim is high. Current into foldr raises out.
        offset = vos + (1 - fast) * vshift - lsb_range * (code - 16 - 0.5 * s_trim);

        // feedback gate, or the trim gate while open is high
        inm = s_open * V(in, vss) + (1 - s_open) * V(out, vss);
        vd = V(in, vss) - inm + offset;

        // input stage, limited by the slewing current of each direction
        if (vd > 0)
            drive = islew_rise * tanh(gm * vd / islew_rise);
        else
            drive = islew_fall * tanh(gm * vd / islew_fall);

        // second pole, a lag on the output current
        I(lag, vss) <+ (V(lag, vss) - rlag * drive) / rlag;
        I(lag, vss) <+ ddt(tau2 * V(lag, vss)) / rlag;

        // output node
        I(out, vss) <+ -V(lag, vss) / rlag;
        I(out, vss) <+ (V(out, vss) - vzero) / rout;
        I(out, vss) <+ ddt(cout * V(out, vss));
        I(in, vss) <+ ddt(cin * V(in, vss));

        // Soft clamps at the ends of the output swing, so that an open-loop output rests inside the rails
        top = supply - swing_high;
        bottom = swing_low;
        x_top = (V(out, vss) - top) / vclamp;
        x_bottom = (bottom - V(out, vss)) / vclamp;
        clamp_top = gclamp * vclamp * softplus(x_top);
        clamp_bottom = gclamp * vclamp * softplus(x_bottom);
        I(out, vss) <+ clamp_top - clamp_bottom;

        // slicer, powered by trim
        cmp_target = supply * s_trim * level(V(out, vss), vth, vslice);
        I(cmp, vss) <+ (V(cmp, vss) - cmp_target) / rcmp;
        I(cmp, vss) <+ ddt(ccmp * V(cmp, vss));

        // supply current
        I(vdd, vss) <+ idd * tanh(supply / 0.1);
    end
endmodule
