`include "disciplines.vams"

module lif_neuron(VDD, VDDA, VSS, IIN, VREF, VTH, IBIAS, SPIKE);
    inout VDD, VDDA, VSS, IIN, VREF, VTH, IBIAS, SPIKE;
    electrical VDD, VDDA, VSS, IIN, VREF, VTH, IBIAS, SPIKE;
    electrical mem, fire;

    // rate parameters, written per corner by rate-sizer model
    parameter real c_mem = 50e-15 from (0:inf);
    parameter real delta_v = 0.8 from (0:inf);
    parameter real t_ref = 1e-9 from (0:inf);
    parameter real leak = 0 from [0:inf);
    parameter real gain = 1 from (0:inf);

    // pins and internal switching
    parameter real g_in = 1e-3 from (0:inf);
    parameter real r_bias = 50e6 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);
    parameter real v_soft = 0.2e-3 from (0:inf);
    parameter real t_fire = 10e-12 from (0:inf);

    real drawn, integrated, top, crossed, restored, held, charging, latch, net, start, fall;

    analog begin
        // The oscillator's only DC solution has MEM balanced at the threshold, so the operating point
        // holds MEM at the top of its swing and the latch low, and every transient starts from there.
        start = ($abstime <= 0) ? 1 : 0;

        // input held at VREF, fed from VDDA as the cascode feeds it
        drawn = g_in * V(VREF, IIN);
        I(VDDA, IIN) <+ drawn;
        integrated = drawn > 0 ? drawn : 0;

        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;

        // threshold and reset latch
        top = V(VTH, VSS) + delta_v;
        crossed = 0.5 * (1 + tanh((V(VTH, VSS) - V(mem, VSS)) / v_soft));
        restored = 0.5 * (1 + tanh((V(mem, VSS) - top + 5 * v_soft) / v_soft));
        held = 0.5 * (1 + tanh((V(fire) - 0.5) / 0.05));
        latch = (1 - start) * (crossed + (1 - crossed) * held * (1 - restored));
        I(fire) <+ 1e-12 * ddt(V(fire)) + 1e-12 * (V(fire) - latch) / t_fire;

        // The reset charges MEM back over the whole swing in t_ref / gain, and it starts only once the
        // latch has settled high, so that it cannot balance the input at the threshold.
        charging = 0.5 * (1 + tanh((V(fire) - 0.9) / 0.02)) * 0.5 * (1 + tanh((top - V(mem, VSS)) / v_soft));

        // membrane
        net = gain * (integrated - leak * tanh((top - V(mem, VSS)) / v_soft));
        I(mem, VSS) <+ c_mem * ddt(V(mem, VSS)) + net - charging * (gain * c_mem * delta_v / t_ref + net);
        I(mem, VSS) <+ start * (V(mem, VSS) - top);

        // The threshold is approached in steps of half the remaining time, and the spike is stepped at
        // 1/200 of its length, because the latch and the reset move faster than ngspice's own step control sees.
        fall = net / c_mem;
        if (held > 1e-6 || V(mem, VSS) <= V(VTH, VSS))
            $bound_step(t_ref / (200 * gain));
        else if (fall > 0)
            $bound_step(t_ref / (200 * gain) + 0.5 * (V(mem, VSS) - V(VTH, VSS)) / fall);

        // output into the load
        I(VDD, SPIKE) <+ held * V(VDD, SPIKE) / r_out;
        I(SPIKE, VSS) <+ (1 - held) * V(SPIKE, VSS) / r_out;
    end
endmodule
