// rein-tank front end at the tone: gain and detector level against code, mode and amplitude

`include "constants.vams"
`include "disciplines.vams"

module rein_tank_front(b4, b3, b2, b1, b0, lo_n, det_en, det_null, ain,
                       cerr4, cerr3, cerr2, cerr1, cerr0, det_os,
                       det_out, gain_db, best_db, vdd, vss);
    input b4, b3, b2, b1, b0, lo_n, det_en, det_null, ain;
    input cerr4, cerr3, cerr2, cerr1, cerr0, det_os;
    output det_out, gain_db, best_db;
    inout vdd, vss;
    electrical b4, b3, b2, b1, b0, lo_n, det_en, det_null, ain;
    electrical cerr4, cerr3, cerr2, cerr1, cerr0, det_os;
    electrical det_out, gain_db, best_db, vdd, vss;

    // tone
    parameter real freq = 2.44e9 from (0:inf);

    // coil, differential: series L and R, shunt C
    parameter real l_coil = 10e-9 from (0:inf);
    parameter real r_coil = 25.56 from [0:inf);
    parameter real c_coil = 45e-15 from [0:inf);

    // core, differential y21 (pins to tank) and y22
    parameter real gm_re = -20e-3;
    parameter real gm_im = 0.0;
    parameter real g_core = 50e-6 from [0:inf);
    parameter real c_core = 90e-15;

    // bank at code 0, and the step of each bit turned on
    parameter real g_bank = 0.1e-3 from [0:inf);
    parameter real c_bank = 120e-15;
    parameter real c_bit0 = 4.3e-15;
    parameter real c_bit1 = 8.6e-15;
    parameter real c_bit2 = 17.2e-15;
    parameter real c_bit3 = 34.4e-15;
    parameter real c_bit4 = 68.8e-15;
    parameter real g_bit0 = 2e-6;
    parameter real g_bit1 = 4e-6;
    parameter real g_bit2 = 8e-6;
    parameter real g_bit3 = 16e-6;
    parameter real g_bit4 = 32e-6;

    // low mode: the PMOS triode across the tank
    parameter real g_low = 4.8e-3 from [0:inf);
    parameter real c_low = 10e-15;

    // mixer load and detector input
    parameter real g_load = 0.2e-3 from [0:inf);
    parameter real c_load = 40e-15;

    // input divider, |v_pin / EMF| of the 100 ohm source into the core
    parameter real k_in = 0.5 from (0:1];

    // detector: square law with soft compression, output behind r_det
    parameter real k_det = 10.0 from (0:inf);
    parameter real v_sat = 1.0;
    parameter real v_null = 0.85;
    parameter real v_rest = 0.0;
    parameter real r_det = 1.9e3 from (0:inf);

    // logic input edge width
    parameter real v_edge = 0.02 from (0:inf);

    real omega, vth;
    real bit0, bit1, bit2, bit3, bit4, low, enable, nulling;
    real e0, e1, e2, e3, e4;
    real cap, conductance, gain, best, trial;
    real pin, tank, square, level, target;
    integer code;

    // gain of the tank for given bit weights (0 to 1), both modes
    analog function real tank_gain;
        input w0, w1, w2, w3, w4, lo, d0, d1, d2, d3, d4, om;
        real w0, w1, w2, w3, w4, lo, d0, d1, d2, d3, d4, om;
        real c, g, b, ys, gm;
        begin
            c = c_core + c_coil + c_load + c_bank
                + w0 * c_bit0 * (1 + d0) + w1 * c_bit1 * (1 + d1) + w2 * c_bit2 * (1 + d2)
                + w3 * c_bit3 * (1 + d3) + w4 * c_bit4 * (1 + d4) + lo * c_low;
            g = g_core + g_load + g_bank
                + w0 * g_bit0 + w1 * g_bit1 + w2 * g_bit2 + w3 * g_bit3 + w4 * g_bit4
                + lo * g_low;

            // coil branch 1 / (R + j w L)
            ys = r_coil * r_coil + om * om * l_coil * l_coil;
            g = g + r_coil / ys;
            b = om * c - om * l_coil / ys;

            gm = sqrt(gm_re * gm_re + gm_im * gm_im);
            tank_gain = gm / sqrt(g * g + b * b);
        end
    endfunction

    analog begin
        omega = 2 * `M_PI * freq;
        vth = 0.5 * V(vdd, vss);

        // logic inputs, smooth about half supply
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - vth) / v_edge));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - vth) / v_edge));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - vth) / v_edge));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - vth) / v_edge));
        bit4 = 0.5 * (1 + tanh((V(b4, vss) - vth) / v_edge));
        low = 0.5 * (1 - tanh((V(lo_n, vss) - vth) / v_edge));
        enable = 0.5 * (1 + tanh((V(det_en, vss) - vth) / v_edge));
        nulling = 0.5 * (1 + tanh((V(det_null, vss) - vth) / v_edge));

        e0 = V(cerr0, vss);
        e1 = V(cerr1, vss);
        e2 = V(cerr2, vss);
        e3 = V(cerr3, vss);
        e4 = V(cerr4, vss);

        // gain at the present code and mode
        gain = tank_gain(bit0, bit1, bit2, bit3, bit4, low, e0, e1, e2, e3, e4, omega);
        V(gain_db, vss) <+ 20 * log(gain);

        // best high-mode gain over the codes
        best = 0;
        for (code = 0; code < 32; code = code + 1) begin
            trial = tank_gain(code % 2, (code / 2) % 2, (code / 4) % 2, (code / 8) % 2, code / 16,
                              0, e0, e1, e2, e3, e4, omega);
            if (trial > best)
                best = trial;
        end
        V(best_db, vss) <+ 20 * log(best);

        // detector: null level, plus the compressed square of the tank swing
        pin = k_in * V(ain, vss);
        tank = gain * pin;
        square = k_det * tank * tank;
        level = square / (1 + square / v_sat);
        target = v_rest + enable * (v_null + V(det_os, vss) - v_rest + (1 - nulling) * level);
        I(det_out, vss) <+ (V(det_out, vss) - target) / r_det;
    end

endmodule
