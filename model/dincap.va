// Dincap behavioural model: port admittance Ceff = Cpar + Cmos + CL (1 + G(s)) with G from the fitted blocks
`include "disciplines.vams"
`include "constants.vams"

module dincap_va(vdd, vss, en, test, chg, trim0, trim1, trim2, tin, atest);
    inout vdd, vss, atest;
    input en, test, chg, trim0, trim1, trim2, tin;
    electrical vdd, vss, en, test, chg, trim0, trim1, trim2, tin, atest;
    electrical on, couple, common, quiet, stage, gate, out;

    // Port
    parameter real cpar = 0.5e-12 from [0:inf);
    parameter real cl = 2.0e-12 from (0:inf);
    parameter real g_bias = 0.0;
    parameter real g_src = 0.0;
    parameter real c_src = 0.0;
    parameter real idd = 0.0 from [0:inf);
    parameter real vdd_ref = 1.2 from (0:inf);

    // Decap cell
    parameter real c_mos = 5.0e-12 from [0:inf);
    parameter real g_mos = 0.0 from [0:inf);
    parameter real i_mos = 0.0 from [0:inf);

    // Input coupling: difference and common mode at the gates, in use and in test mode
    parameter real h_in = 0.8 from (0:inf);
    parameter real h_cm = 0.4;
    parameter real h_test = 0.8;
    parameter real h_test_cm = 0.4;
    parameter real f_in = 0.6e6 from (0:inf);

    // Gain stage, magnitude of A at each trim code
    parameter real gain0 = 6.0 from [0:inf);
    parameter real gain1 = 6.0 from [0:inf);
    parameter real gain2 = 6.0 from [0:inf);
    parameter real gain3 = 6.0 from [0:inf);
    parameter real gain4 = 6.0 from [0:inf);
    parameter real gain5 = 6.0 from [0:inf);
    parameter real gain6 = 6.0 from [0:inf);
    parameter real gain7 = 6.0 from [0:inf);
    parameter real f_o1 = 400e6 from (0:inf);

    // Gain stage's response to its gates' common mode and to the supply, over its differential gain
    parameter real r_common = 0.0;
    parameter real f_common = 5e6 from (0:inf);
    parameter real r_supply = 0.0;
    parameter real f_supply = 5e6 from (0:inf);

    // Follower and its coupling
    parameter real kf_hf = 0.85 from (0:inf);
    parameter real f_f = 0.15e6 from (0:inf);
    parameter real f_out = 2e9 from (0:inf);
    parameter real v_out = 0.7;

    // Enable, charge and test mode
    parameter real t_en = 50e-9 from (0:inf);
    parameter real charge_ratio = 1e3 from [1:inf);
    parameter real r_test = 200.0 from (0:inf);
    parameter real g_off = 1e-12 from (0:inf);
    parameter real v_swing = 0.02 from (0:inf);

    real supply, half, en_on, test_on, chg_on, b0, b1, b2, gain, drive, difference, gates_common, coupled, follow;

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * vdd_ref;

        // Logic pins
        en_on = 0.5 * (1 + tanh((V(en, vss) - half) / v_swing));
        test_on = 0.5 * (1 + tanh((V(test, vss) - half) / v_swing));
        chg_on = 0.5 * (1 + tanh((V(chg, vss) - half) / v_swing));
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - half) / v_swing));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - half) / v_swing));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - half) / v_swing));

        // Gain of the selected code
        gain = (1 - b2) * ((1 - b1) * ((1 - b0) * gain0 + b0 * gain1) + b1 * ((1 - b0) * gain2 + b0 * gain3))
             + b2 * ((1 - b1) * ((1 - b0) * gain4 + b0 * gain5) + b1 * ((1 - b0) * gain6 + b0 * gain7));

        // Bias up after EN, while CHG acts only by shorting the couplings
        I(on) <+ V(on) - en_on;
        I(on) <+ ddt(t_en * V(on));

        // Input coupling, from the supply or from TIN in test mode
        drive = (1 - test_on) * supply + test_on * V(tin, vss);
        I(couple) <+ (V(couple) - drive) * (1 + charge_ratio * chg_on);
        I(couple) <+ ddt(V(couple)) / (`M_TWO_PI * f_in);
        difference = ((1 - test_on) * h_in + test_on * h_test) * (drive - V(couple));
        gates_common = ((1 - test_on) * h_cm + test_on * h_test_cm) * (drive - V(couple));

        // Common mode of the gates and the supply, each high-passed
        I(common) <+ V(common) - gates_common;
        I(common) <+ ddt(V(common)) / (`M_TWO_PI * f_common);
        I(quiet) <+ V(quiet) - supply;
        I(quiet) <+ ddt(V(quiet)) / (`M_TWO_PI * f_supply);
        coupled = difference - r_common * (gates_common - V(common)) - r_supply * (supply - V(quiet));

        // Gain stage with the O1 pole
        I(stage) <+ V(stage) - gain * V(on) * coupled;
        I(stage) <+ ddt(V(stage)) / (`M_TWO_PI * f_o1);

        // Cc2 coupling onto the follower gate
        I(gate) <+ (V(gate) - V(stage)) * (1 + charge_ratio * chg_on);
        I(gate) <+ ddt(V(gate)) / (`M_TWO_PI * f_f);
        follow = kf_hf * (V(stage) - V(gate));

        // Follower output, the droop times G
        I(out) <+ V(out) - follow;
        I(out) <+ ddt(V(out)) / (`M_TWO_PI * f_out);

        // Port current: passive part, decap, CL across VDD-OUT, Isrc and bias current
        I(vdd, vss) <+ ddt(cpar * supply);
        I(vdd, vss) <+ ddt(c_mos * supply) + i_mos + g_mos * (supply - vdd_ref);
        I(vdd, vss) <+ ddt(cl * (supply + V(out)));
        I(vdd, vss) <+ ddt(c_src * (supply + V(out)));
        I(vdd, vss) <+ V(on) * (idd + g_src * (supply - vdd_ref + V(out)) + g_bias * (supply - vdd_ref));

        // ATEST through the test-mode T-gate
        I(atest, vss) <+ (test_on * V(on) / r_test + g_off) * (V(atest, vss) - (v_out - V(out)));
    end
endmodule
