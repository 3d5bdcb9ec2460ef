// ruddertune: small-signal model of the trimmed 2.45 GHz LNA macro
//
// The card's parameters are fitted per corner by python/ruddertune/fit.py from
// block benches on the extracted core. Bias dependence goes as a power of the
// DAC's current ratio k = (dac_base + B) / dac_base, and the bank as a sum of its bits.
// PD above half the supply turns the stage, the buffer and the supply current off.

`include "constants.vams"
`include "disciplines.vams"

module ruddertune(rfin, out, iref, pd, vdd, gnd);
    inout rfin, out, iref, pd, vdd, gnd;
    electrical rfin, out, iref, pd, vdd, gnd;
    electrical gate, active, coil, feedback, tank, tap, filter;
    branch (coil, feedback) ls;
    branch (tank, tap) lload;

    // trim codes
    (* type="instance" *) parameter integer tank_code = 4 from [0:7];
    (* type="instance" *) parameter integer bias_code = 0 from [0:15];

    // the DAC's fixed base in units of one code's step
    parameter integer dac_base = 16 from [1:inf);

    // input series loop at bias code 0, and its power of k; Ls from its lumped model
    parameter real r_in0 = 50 from (0:inf);
    parameter real r_in_exp = 0;
    parameter real c_in0 = 0.4p from (0:inf);
    parameter real c_in_exp = 0;
    parameter real l_in = 1.2034n from (0:inf);
    parameter real r_ls = 1.847 from (0:inf);

    // tank voltage fed back into the input loop, k = k_r + j w tau_k
    parameter real k_r0 = 0;
    parameter real k_r_exp = 0;
    parameter real tau_k0 = 0;
    parameter real tau_k_exp = 0;

    // stage current per volt on C_in, gm + j w tau_gm, and channel noise
    parameter real gm0 = 40m;
    parameter real gm_exp = 0.5;
    parameter real tau_gm0 = 0;
    parameter real tau_gm_exp = 0;
    parameter real gamma = 1 from [0:inf);

    // third-order stage current per volt cubed on C_in, at the chosen codes
    parameter real gm3 = 0;

    // tank beside the load coil: code 0 and each bit's share
    parameter real c_t0 = 1p from (0:inf);
    parameter real c_t1 = 50f;
    parameter real c_t2 = 100f;
    parameter real c_t4 = 200f;
    parameter real g_t0 = 0;
    parameter real g_t1 = 0;
    parameter real g_t2 = 0;
    parameter real g_t4 = 0;

    // tank's move from bias code 0 to 15, taken as linear in the code
    parameter real c_bias = 0;
    parameter real g_bias = 0;

    // load coil, as in the macro's lumped model
    parameter real l_load = 3n from (0:inf);
    parameter real r_load = 4.618 from (0:inf);
    parameter real cw_load = 30f from [0:inf);

    // supply filter node: its noise resistance and its pull on the tank
    parameter real r_vddf = 0 from [0:inf);
    parameter real g_vddf = 0;

    // buffer, supply and reference pin
    parameter real a_buf = 0.7;
    parameter real i_dd0 = 6m from [0:inf);
    parameter real i_dd_exp = 0;
    parameter real r_iref = 5k from (0:inf);

    real k, r_in, c_in, k_r, tau_k, gm, tau_gm, c_tank, g_tank, bit0, bit1, bit2, fourkt, v_cin, on;

    analog begin
        on = V(pd, gnd) < 0.5 * V(vdd, gnd) ? 1.0 : 0.0;
        k = (dac_base + bias_code) / (1.0 * dac_base);
        r_in = r_in0 * pow(k, r_in_exp);
        c_in = c_in0 * pow(k, c_in_exp);
        k_r = k_r0 * pow(k, k_r_exp);
        tau_k = tau_k0 * pow(k, tau_k_exp);
        gm = on * gm0 * pow(k, gm_exp);
        tau_gm = on * tau_gm0 * pow(k, tau_gm_exp);

        bit0 = tank_code % 2;
        bit1 = (tank_code / 2) % 2;
        bit2 = (tank_code / 4) % 2;
        c_tank = c_t0 + bit0 * c_t1 + bit1 * c_t2 + bit2 * c_t4;
        g_tank = g_t0 + bit0 * g_t1 + bit1 * g_t2 + bit2 * g_t4;
        c_tank = c_tank + c_bias * bias_code / 15.0;
        g_tank = g_tank + g_bias * bias_code / 15.0;

        fourkt = 4 * `P_K * $temperature;

        // input: C_in, the noiseless part of R_in, Ls's loss, Ls, then the tank's feedback
        I(rfin, gate) <+ c_in * ddt(V(rfin, gate));
        I(gate, active) <+ V(gate, active) / (r_in - r_ls);
        I(active, coil) <+ V(active, coil) / r_ls + white_noise(fourkt / r_ls, "ls");
        V(ls) <+ l_in * ddt(I(ls));
        V(feedback, gnd) <+ k_r * V(tank) + tau_k * ddt(V(tank));

        // stage current drawn from the tank, with M1's channel noise
        v_cin = V(rfin, gate);
        I(tank, gnd) <+ gm * v_cin + on * gm3 * v_cin * v_cin * v_cin + tau_gm * ddt(v_cin)
                        + white_noise(fourkt * gamma * abs(gm), "channel");

        // tank: load coil with its series loss, the rest in parallel
        V(lload) <+ l_load * ddt(I(lload));
        I(tap, gnd) <+ V(tap) / r_load + white_noise(fourkt / r_load, "load");
        I(tank, gnd) <+ (cw_load + c_tank) * ddt(V(tank)) + g_tank * V(tank)
                        + white_noise(fourkt * max(g_tank, 0), "tank");

        // filter node's noise through the cascode gate
        I(filter, gnd) <+ V(filter) + white_noise(fourkt * r_vddf, "filter");
        I(tank, gnd) <+ g_vddf * V(filter);

        // buffer, supply current and reference
        V(out, gnd) <+ on * a_buf * V(tank);
        I(vdd, gnd) <+ on * i_dd0 * pow(k, i_dd_exp);
        I(iref, gnd) <+ V(iref) / r_iref;
    end
endmodule
