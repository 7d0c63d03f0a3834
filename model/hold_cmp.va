// Dual hold and comparator preamp for the search bench
`include "disciplines.vams"

module hold_cmp(det_out, smp1, smp2, swap, vos, pre, hold1, hold2, vdd, vss);
    inout det_out, smp1, smp2, swap, vos, pre, hold1, hold2, vdd, vss;
    electrical det_out, smp1, smp2, swap, vos, pre, hold1, hold2, vdd, vss;

    parameter real c_hold = 0.5e-12 from (0:inf);
    parameter real r_on = 2e3 from (0:inf);
    parameter real r_off = 1e12 from (0:inf);
    parameter real v_edge = 0.05 from (0:inf);
    parameter real v_lin = 1e-5 from (0:inf);

    real half, on1, on2, order, plus, minus;

    analog begin
        half = 0.5 * V(vdd, vss);

        // switch conductances and input order follow their controls smoothly
        on1 = 0.5 * (1 + tanh((V(smp1, vss) - half) / v_edge));
        on2 = 0.5 * (1 + tanh((V(smp2, vss) - half) / v_edge));
        order = 0.5 * (1 + tanh((V(swap, vss) - half) / v_edge));

        // holds
        I(det_out, hold1) <+ V(det_out, hold1) * (on1 / r_on + 1 / r_off);
        I(det_out, hold2) <+ V(det_out, hold2) * (on2 / r_on + 1 / r_off);
        I(hold1, vss) <+ c_hold * ddt(V(hold1, vss));
        I(hold2, vss) <+ c_hold * ddt(V(hold2, vss));

        // preamp: hold 2 on the + input while swap is low, hold 1 while high
        plus = V(hold2, vss) + order * (V(hold1, vss) - V(hold2, vss));
        minus = V(hold1, vss) + order * (V(hold2, vss) - V(hold1, vss));
        V(pre, vss) <+ half * (1 + tanh((plus + V(vos, vss) - minus) / v_lin));
    end
endmodule
