// TNULL oscillator model
`include "disciplines.vams"
`include "constants.vams"

module tnull_osc(temperature, b, sample, fout, q);
    input temperature, sample;
    input [5:0] b;
    output fout;
    output [23:0] q;
    electrical temperature, sample, fout, hold;
    electrical [5:0] b;
    electrical [23:0] q;

    // bit levels and the counter's start
    parameter real vdd = 1.2;
    parameter real count_start = 0 from [0:16777216);

    // The hold tracks the count with a lag of 5 ns while sample is high and
    // keeps it once sample is low. Simulate it with backward Euler steps: the
    // trapezoidal rule carries the count's slope past the closing of the hold
    // and left held counts up to 5 cycles off, and a lag of 1 ps made it ring.
    parameter real tau_hold = 5e-9;
    parameter real leak = 1e-15;

    // tank and core tables of one corner, written from its block runs
    `include "tnull_osc_table.vams"

    // Reactance of an admittance g + jb
    analog function real reactance;
        input g, b;
        real g, b;
        begin
            reactance = -b / (g * g + b * b);
        end
    endfunction

    // Net susceptance of one tank with its core
    // The differential tank has both inductor halves and both MIMs in series;
    // a node alone sees its MIM and the common-mode inductance. The core's
    // harmonic currents flow into the tank's impedance at their own frequency,
    // odd ones differential and even ones common mode, and their reactive
    // power moves the fundamental (the harmonic shift).
    analog function real net_susceptance;
        input omega, r_half, r_common, c_node, c_core, coupling, d2, c2, d3, c3;
        real omega, r_half, r_common, c_node, c_core, coupling, d2, c2, d3, c3;
        real w, x, y_cap, b_cap, g_diff, b_diff, g_node, b_node, harmonic;
        integer h;
        begin
            harmonic = 0;
            for (h = 1; h <= 3; h = h + 1) begin
                w = h * omega;
                x = -1 / (w * c_node);
                y_cap = `R_CAP / (`R_CAP * `R_CAP + x * x);
                b_cap = -x / (`R_CAP * `R_CAP + x * x);
                g_diff = (y_cap + r_half / (r_half * r_half + pow(w * `L_HALF, 2))) / 2;
                b_diff = (b_cap - w * `L_HALF / (r_half * r_half + pow(w * `L_HALF, 2))) / 2 + w * c_core;
                g_node = y_cap + r_common / (r_common * r_common + pow(w * `L_COMMON, 2));
                b_node = b_cap - w * `L_COMMON / (r_common * r_common + pow(w * `L_COMMON, 2)) + 2 * w * c_core;
                if (h == 1)
                    net_susceptance = b_diff + coupling;
                else if (h == 2)
                    harmonic = harmonic + 2 * (d2 * reactance(g_diff, b_diff) + 2 * c2 * reactance(g_node, b_node));
                else
                    harmonic = harmonic + 3 * (d3 * reactance(g_diff, b_diff) + 2 * c3 * reactance(g_node, b_node));
            end
            net_susceptance = net_susceptance - harmonic;
        end
    endfunction

    genvar k;
    real t, code, r_half, r_common, c_node, c_core, coupling, d2, c2, d3, c3;
    real omega, omega_last, s, s_last, step, frequency, count, open, held, word;
    integer i;

    analog begin
        t = V(temperature);
        code = 0;
        for (k = 0; k < 6; k = k + 1)
            code = code + (V(b[k]) > vdd / 2 ? pow(2, k) : 0);

        // tank at this temperature: top-metal loss and MIM capacitance
        r_half = `R_HALF * (1 + `TC1_R * (t - 27) + `TC2_R * pow(t - 27, 2));
        r_common = `R_COMMON * (1 + `TC1_R * (t - 27) + `TC2_R * pow(t - 27, 2));
        c_node = `C_NODE * (1 + `TC1_C * (t - 27) + `TC2_C * pow(t - 27, 2));

        // core at the regulated amplitude, from the block runs
        c_core = core_capacitance(t);
        coupling = core_coupling(t, code);
        d2 = core_d2(t, code);
        c2 = core_c2(t, code);
        d3 = core_d3(t, code);
        c3 = core_c3(t, code);

        // oscillation where the net susceptance is zero
        // Secant steps from the tank's own resonance converge to a part in
        // 1e-14 within eight steps.
        omega_last = 1 / sqrt(`L_HALF * c_node);
        s_last = net_susceptance(omega_last, r_half, r_common, c_node, c_core, coupling, d2, c2, d3, c3);
        omega = 0.99 * omega_last;
        for (i = 0; i < 8; i = i + 1) begin
            s = net_susceptance(omega, r_half, r_common, c_node, c_core, coupling, d2, c2, d3, c3);
            step = s != s_last ? s * (omega - omega_last) / (s - s_last) : 0;
            omega_last = omega;
            s_last = s;
            omega = omega - step;
        end
        frequency = omega / (2 * `M_PI);
        V(fout) <+ frequency * 1e-9;

        // cycle count and its hold
        // idt starts from zero in a transient, so the start is added outside.
        count = count_start + idt(frequency, 0);
        open = min(max((V(sample) - 0.3 * vdd) / (0.4 * vdd), 0), 1);
        I(hold) <+ ddt(V(hold)) + (open / tau_hold + leak) * (V(hold) - count);

        // held count modulo 2^24 as bits at 0 or vdd
        held = floor(V(hold));
        word = held - 16777216 * floor(held / 16777216);
        for (k = 0; k < 24; k = k + 1)
            V(q[k]) <+ vdd * (floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1)));
    end
endmodule
