// Model table of corner slow, a case of the logic bench
// Written by benches/lib/table.tcl from the block runs of the search bench
// (signoff sim signoff/tnull_osc.toml search --corner slow, recorded run).

`define L_HALF 2.500019999999e-09
`define L_COMMON 4.411799999903e-10
`define R_HALF 3.769999999936e+00
`define R_COMMON 3.770000000035e+00
`define C_NODE 1.748012500001e-12
`define R_CAP 5.500000000022e-02
`define TC1_R 3.800000000290e-03
`define TC2_R 1.094525016256e-14
`define TC1_C 3.600000009131e-06
`define TC2_C 1.999999346207e-09

analog function real core_capacitance;
    input t;
    real t, at_27, at_37;
    begin
        at_27 = 9.191824884578e-14;
        at_37 = 9.160381439600e-14;
        core_capacitance = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_coupling;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 0.000000000000e+00
            + -1.176205496852e-05 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.025269904259e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.831211401154e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.455622406933e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.477103484417e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.954306201581e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.307727956191e-08 * code * code;
        at_37 = 0.000000000000e+00
            + -1.219975592241e-05 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.091247721234e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.954401557691e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.697586053669e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.525261669502e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -3.052016720002e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.362284613618e-08 * code * code;
        core_coupling = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 7.727247066541e-13
            + -2.819546910177e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -8.666846729157e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.395655140990e-13 * (floor(code / 4) - 2 * floor(code / 8))
            + -2.933003352750e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.582973486306e-13 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.339666063806e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.014008322157e-16 * code * code;
        at_37 = 7.295686336088e-13
            + -2.296729212071e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -4.636428942809e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.324495168988e-13 * (floor(code / 4) - 2 * floor(code / 8))
            + -2.153994705803e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.495747919445e-13 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.203875067612e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 9.621719337542e-17 * code * code;
        core_d2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.701423169755e-09
            + -9.427605925628e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -9.428087309004e-11 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.073799829952e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -1.062777390802e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.573507482451e-10 * (floor(code / 16) - 2 * floor(code / 32))
            + -3.080379661089e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + 5.406453028635e-14 * code * code;
        at_37 = 1.218954230617e-09
            + -7.477913941292e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -7.214280497411e-11 * (floor(code / 2) - 2 * floor(code / 4))
            + -7.889933726365e-11 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.026344368638e-11 * (floor(code / 8) - 2 * floor(code / 16))
            + -9.667456135593e-11 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.866741325449e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + 3.594654626808e-14 * code * code;
        core_c2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.185772223244e-09
            + -1.602019375232e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -3.692971256616e-12 * (floor(code / 2) - 2 * floor(code / 4))
            + 1.218655540244e-11 * (floor(code / 4) - 2 * floor(code / 8))
            + 4.457252591392e-11 * (floor(code / 8) - 2 * floor(code / 16))
            + 1.035164445869e-10 * (floor(code / 16) - 2 * floor(code / 32))
            + 2.010016949296e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + -7.034370333376e-14 * code * code;
        at_37 = 9.113192187198e-10
            + -1.241708382383e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -1.374651481570e-12 * (floor(code / 2) - 2 * floor(code / 4))
            + 1.316335371897e-11 * (floor(code / 4) - 2 * floor(code / 8))
            + 4.316352529341e-11 * (floor(code / 8) - 2 * floor(code / 16))
            + 9.897836673507e-11 * (floor(code / 16) - 2 * floor(code / 32))
            + 1.970751868925e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + -5.485642802132e-14 * code * code;
        core_d3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.333028406794e-13
            + -1.872920325528e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + 2.256864460890e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + 1.746570218545e-14 * (floor(code / 4) - 2 * floor(code / 8))
            + 1.538097327611e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + 2.196558290637e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + 3.421566009832e-14 * (floor(code / 32) - 2 * floor(code / 64))
            + -1.444775341316e-17 * code * code;
        at_37 = 1.231679776330e-13
            + -1.027682074642e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + 2.574034614012e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + 1.569531427015e-14 * (floor(code / 4) - 2 * floor(code / 8))
            + 1.444445063206e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + 1.981032283791e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + 3.091167838138e-14 * (floor(code / 32) - 2 * floor(code / 64))
            + -1.280929012951e-17 * code * code;
        core_c3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

