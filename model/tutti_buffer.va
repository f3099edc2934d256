// tutti_buffer behavioural model, continuous time for openvaf

`include "constants.vams"
`include "disciplines.vams"

module tutti_buffer(avdd, avss, vref, out, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5);
    inout avdd, avss, out;
    input vref, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5;
    electrical avdd, avss, vref, out, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5;
    electrical bias, trim, stage1, stage2;

    // loop
    parameter real gain = 4500 from (1:inf);
    parameter real pole1 = 1e3 from (0:inf);
    parameter real pole2 = 10e6 from (0:inf);
    parameter real slew_rate = 3e6 from (0:inf);

    // input offset at code 32, and the step by which it falls for each code above
    parameter real offset32 = 0;
    parameter real step = 0.53e-3;

    // output current limits
    parameter real source_limit = 9e-3 from (0:inf);
    parameter real sink_limit = 7e-3 from (0:inf);

    // power-down and wake-up
    parameter real bias_ready = 1e-6 from (0:inf);
    parameter real trim_ready = 1e-6 from (0:inf);
    parameter real supply_on = 75e-6 from [0:inf);
    parameter real supply_off = 1e-9 from [0:inf);
    parameter real pull_down = 500e3 from (0:inf);
    parameter real ibias_level = 1.1 from (0:inf);

    // internal scales
    parameter real logic_width = 0.05;
    parameter real drive = 1.0;
    parameter real stage_cap = 1e-12;

    real supply, enable, ready, code, error, offset;
    real g1, r1, r2, i1, iout, ipos;

    analog begin
        supply = V(avdd, avss);
        enable = 1 / (1 + exp((V(pd, avss) - supply / 2) / logic_width));
        code = 0;
        code = code + 1 / (1 + exp(-(V(trim0, avss) - supply / 2) / logic_width));
        code = code + 2 / (1 + exp(-(V(trim1, avss) - supply / 2) / logic_width));
        code = code + 4 / (1 + exp(-(V(trim2, avss) - supply / 2) / logic_width));
        code = code + 8 / (1 + exp(-(V(trim3, avss) - supply / 2) / logic_width));
        code = code + 16 / (1 + exp(-(V(trim4, avss) - supply / 2) / logic_width));
        code = code + 32 / (1 + exp(-(V(trim5, avss) - supply / 2) / logic_width));

        // bias: a lag that reaches 90% at bias_ready, and the loop runs once it is there
        // ready is exactly 1 with the bias settled, so the gain is the fitted one
        I(bias) <+ V(bias) - enable;
        I(bias) <+ ddt(bias_ready / ln(10) * V(bias));
        ready = (1 + exp(-0.1 / 0.01)) / (1 + exp(-(V(bias) - 0.9) / 0.01));

        // trim line: a lag of its own that reaches 95% at trim_ready, and the correction follows it
        I(trim) <+ V(trim) - enable;
        I(trim) <+ ddt(trim_ready / ln(20) * V(trim));
        offset = offset32 - step * (code - 32) * V(trim);

        // first stage, dominant pole, slewing on its tail current
        error = V(vref, avss) + offset - V(out, avss);
        r1 = 1 / (`M_TWO_PI * pole1 * stage_cap);
        g1 = gain / r1;
        i1 = ready * slew_rate * stage_cap * tanh(g1 * error / (slew_rate * stage_cap));
        I(stage1, avss) <+ -i1 + V(stage1, avss) / r1 + ddt(stage_cap * V(stage1, avss));

        // second pole
        r2 = 1 / (`M_TWO_PI * pole2 * stage_cap);
        I(stage2, avss) <+ (V(stage2, avss) - V(stage1, avss)) / r2 + ddt(stage_cap * V(stage2, avss));

        // output stage, limited each way
        iout = drive * (V(stage2, avss) - V(out, avss));
        if (iout > 0)
            iout = ready * source_limit * tanh(iout / source_limit);
        else
            iout = ready * sink_limit * tanh(iout / sink_limit);
        ipos = 0.5 * (iout + sqrt(iout * iout + 1e-18));
        I(avdd, out) <+ ipos;
        I(out, avss) <+ ipos - iout;

        // weak pull-down in power-down
        I(out, avss) <+ (1 - enable) * V(out, avss) / pull_down;

        // supply and bias pin
        I(avdd, avss) <+ enable * supply_on + (1 - enable) * supply_off;
        I(ibias, avss) <+ V(ibias, avss) * (enable * 5e-6 / ibias_level + (1 - enable) * 1e-3);
    end
endmodule
