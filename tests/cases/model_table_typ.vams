// Model table of corner typ, a case of the logic bench
// Written by benches/lib/table.tcl from the block runs of the search bench
// (signoff sim signoff/tnull_osc.toml search --corner typ, recorded run).

`define L_HALF 2.500020000005e-09
`define L_COMMON 4.411799999903e-10
`define R_HALF 3.770000000038e+00
`define R_COMMON 3.770000000035e+00
`define C_NODE 1.589574999994e-12
`define R_CAP 5.500000000052e-02
`define TC1_R 3.800000000039e-03
`define TC2_R 4.699124274223e-15
`define TC1_C 3.600000015404e-06
`define TC2_C 1.999997109697e-09

analog function real core_capacitance;
    input t;
    real t, at_27, at_37;
    begin
        at_27 = 9.607984292011e-14;
        at_37 = 9.613321484664e-14;
        core_capacitance = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_coupling;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 0.000000000000e+00
            + -1.027341817785e-05 * (floor(code / 1) - 2 * floor(code / 2))
            + -1.890928129750e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.634631027945e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.147037989157e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.415747886507e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.823807947088e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.183633382634e-08 * code * code;
        at_37 = 0.000000000000e+00
            + -1.061111979056e-05 * (floor(code / 1) - 2 * floor(code / 2))
            + -1.947575378018e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.745097925298e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.368877391826e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.460248347828e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.913510266077e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.230529444663e-08 * code * code;
        core_coupling = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 6.152327958738e-13
            + -4.241135054088e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -3.244617420258e-15 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.173922296537e-15 * (floor(code / 4) - 2 * floor(code / 8))
            + -4.473262130064e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.298830509268e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.908311048212e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 5.181136978855e-17 * code * code;
        at_37 = 5.724601187217e-13
            + -3.884637842190e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.751273834269e-15 * (floor(code / 2) - 2 * floor(code / 4))
            + -2.467876970155e-15 * (floor(code / 4) - 2 * floor(code / 8))
            + -3.309412696418e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.060745629088e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.772094722178e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 4.849851443772e-17 * code * code;
        core_d2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 8.244443282595e-09
            + -2.568216091388e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -3.518793064633e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -5.379545633675e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -8.662225814718e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.578637800245e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -3.185766026866e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 4.724471740640e-13 * code * code;
        at_37 = 7.109557489203e-09
            + -2.325197338436e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -3.128131198070e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -4.696365587650e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.443530992152e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.346133891875e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.718401281962e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 3.966374726452e-13 * code * code;
        core_c2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 5.495499903848e-09
            + -5.001777348136e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -6.197452310957e-11 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.010889505556e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -1.859637627172e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -3.691330312175e-10 * (floor(code / 16) - 2 * floor(code / 32))
            + -7.973281985455e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + -6.672486528436e-14 * code * code;
        at_37 = 4.865191756738e-09
            + -4.328935903323e-11 * (floor(code / 1) - 2 * floor(code / 2))
            + -5.019266106118e-11 * (floor(code / 2) - 2 * floor(code / 4))
            + -7.806042088338e-11 * (floor(code / 4) - 2 * floor(code / 8))
            + -1.388565569958e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -2.727857437046e-10 * (floor(code / 16) - 2 * floor(code / 32))
            + -5.965349225069e-10 * (floor(code / 32) - 2 * floor(code / 64))
            + -7.668756278115e-14 * code * code;
        core_d3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.449225853046e-13
            + -5.566813364506e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + -3.992451899943e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + -7.923828976684e-18 * (floor(code / 4) - 2 * floor(code / 8))
            + 2.669644716871e-16 * (floor(code / 8) - 2 * floor(code / 16))
            + 2.964027102336e-16 * (floor(code / 16) - 2 * floor(code / 32))
            + 7.412781770368e-15 * (floor(code / 32) - 2 * floor(code / 64))
            + -4.283314925370e-18 * code * code;
        at_37 = 1.327253914756e-13
            + -5.049811926949e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.972115281583e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + 1.074672617177e-16 * (floor(code / 4) - 2 * floor(code / 8))
            + 4.378116142364e-16 * (floor(code / 8) - 2 * floor(code / 16))
            + 6.508808903258e-16 * (floor(code / 16) - 2 * floor(code / 32))
            + 6.727832730757e-15 * (floor(code / 32) - 2 * floor(code / 64))
            + -3.778091673634e-18 * code * code;
        core_c3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

