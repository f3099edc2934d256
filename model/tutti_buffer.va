// tutti_buffer behavioural model, continuous time for openvaf

`include "constants.vams"
`include "disciplines.vams"

module tutti_buffer(avdd, avss, vref, out, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5);
    inout avdd, avss, out;
    input vref, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5;
    electrical avdd, avss, vref, out, ibias, pd, trim0, trim1, trim2, trim3, trim4, trim5, sel_2v5;
    electrical bias, trim, stage1, stage2;

    // loop in the 1.2 V mode
    parameter real gain = 4500 from (1:inf);
    parameter real pole1 = 1e3 from (0:inf);
    parameter real pole2 = 10e6 from (0:inf);
    parameter real zero = 1e9 from (0:inf);
    parameter real slew_rate = 3e6 from (0:inf);

    // the same in the 2.5 V mode, where the output stage carries twice the load current
    parameter real gain_2v5 = 4500 from (1:inf);
    parameter real pole1_2v5 = 1e3 from (0:inf);
    parameter real pole2_2v5 = 10e6 from (0:inf);
    parameter real zero_2v5 = 1e9 from (0:inf);
    parameter real slew_rate_2v5 = 3e6 from (0:inf);

    // input offset at code 32, and the step by which it falls for each code above, in each mode
    parameter real offset32 = 0;
    parameter real step = 0.53e-3;
    parameter real offset32_2v5 = 0;
    parameter real step_2v5 = 0.53e-3;

    // output current limits
    parameter real source_limit = 9e-3 from (0:inf);
    parameter real sink_limit = 7e-3 from (0:inf);

    // power-down and wake-up
    parameter real bias_ready = 1e-6 from (0:inf);
    parameter real trim_ready = 1e-6 from (0:inf);
    parameter real trim_ready_2v5 = 1e-6 from (0:inf);
    parameter real supply_on = 75e-6 from [0:inf);
    parameter real supply_off = 1e-9 from [0:inf);
    parameter real pull_down = 500e3 from (0:inf);
    parameter real pull_down_2v5 = 500e3 from (0:inf);
    parameter real ibias_level = 1.1 from (0:inf);

    // internal scales
    parameter real logic_width = 0.05;
    parameter real drive = 1.0;
    parameter real stage_cap = 1e-12;

    real supply, enable, ready, code, error, offset;
    real mode, beta, dc_gain, dominant, second, lead, rate, offset_mid, offset_step, trim_time, hold;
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

        // output level, out fed back through 12 of the divider's 25 units in the 2.5 V mode
        mode = 1 / (1 + exp(-(V(sel_2v5, avss) - supply / 2) / logic_width));
        beta = 1 - mode * 13.0 / 25;
        dc_gain = gain + mode * (gain_2v5 - gain);
        dominant = pole1 + mode * (pole1_2v5 - pole1);
        second = pole2 + mode * (pole2_2v5 - pole2);
        lead = zero + mode * (zero_2v5 - zero);
        rate = slew_rate + mode * (slew_rate_2v5 - slew_rate);
        offset_mid = offset32 + mode * (offset32_2v5 - offset32);
        offset_step = step + mode * (step_2v5 - step);
        trim_time = trim_ready + mode * (trim_ready_2v5 - trim_ready);
        hold = pull_down + mode * (pull_down_2v5 - pull_down);

        // bias: a lag that reaches 90% at bias_ready, and the loop runs once it is there
        // ready is exactly 1 with the bias settled, so the gain is the fitted one
        I(bias) <+ V(bias) - enable;
        I(bias) <+ ddt(bias_ready / ln(10) * V(bias));
        ready = (1 + exp(-0.1 / 0.01)) / (1 + exp(-(V(bias) - 0.9) / 0.01));

        // trim line: a lag of its own that reaches 95% at trim_ready, and the correction follows it
        I(trim) <+ V(trim) - enable;
        I(trim) <+ trim_time / ln(20) * ddt(V(trim));
        offset = offset_mid - offset_step * (code - 32) * V(trim);

        // first stage, dominant pole, slewing on its tail current
        error = V(vref, avss) + offset - beta * V(out, avss);
        r1 = 1 / (`M_TWO_PI * dominant * stage_cap);
        g1 = dc_gain / r1;
        i1 = ready * rate * stage_cap * tanh(g1 * error / (rate * stage_cap));
        I(stage1, avss) <+ -i1 + V(stage1, avss) / r1 + ddt(stage_cap * V(stage1, avss));

        // second pole and the zero, (1 + s/zero) / (1 + s/pole2)
        r2 = 1 / (`M_TWO_PI * second * stage_cap);
        I(stage2, avss) <+ (V(stage2, avss) - V(stage1, avss)) / r2
            + stage_cap * (ddt(V(stage2, avss)) - second / lead * ddt(V(stage1, avss)));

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
        I(out, avss) <+ (1 - enable) * V(out, avss) / hold;

        // supply and bias pin
        I(avdd, avss) <+ enable * supply_on + (1 - enable) * supply_off;
        I(ibias, avss) <+ V(ibias, avss) * (enable * 5e-6 / ibias_level + (1 - enable) * 1e-3);
    end
endmodule
