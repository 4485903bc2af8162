// Model table of corner fast, a case of the logic bench
// Written by benches/lib/table.tcl from the block runs of the search bench
// (signoff sim signoff/tnull_osc.toml search --corner fast, recorded run).

`define L_HALF 2.500019999987e-09
`define L_COMMON 4.411799999903e-10
`define R_HALF 3.769999999924e+00
`define R_COMMON 3.770000000035e+00
`define C_NODE 1.431137500011e-12
`define R_CAP 5.499999999947e-02
`define TC1_R 3.800000000069e-03
`define TC2_R 1.470819374032e-14
`define TC1_C 3.600000323039e-06
`define TC2_C 1.999991936743e-09

analog function real core_capacitance;
    input t;
    real t, at_27, at_37;
    begin
        at_27 = 9.725934036793e-14;
        at_37 = 9.749432102105e-14;
        core_capacitance = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_coupling;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 0.000000000000e+00
            + -9.263776798809e-06 * (floor(code / 1) - 2 * floor(code / 2))
            + -1.773473296534e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.433599187948e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -6.744250128005e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.332480080521e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.648566620878e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.020217860474e-08 * code * code;
        at_37 = 0.000000000000e+00
            + -9.562608106618e-06 * (floor(code / 1) - 2 * floor(code / 2))
            + -1.827978073832e-05 * (floor(code / 2) - 2 * floor(code / 4))
            + -3.538509009724e-05 * (floor(code / 4) - 2 * floor(code / 8))
            + -6.958684643150e-05 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.375900353029e-04 * (floor(code / 16) - 2 * floor(code / 32))
            + -2.734953812571e-04 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.064478416469e-08 * code * code;
        core_coupling = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 3.825758604773e-13
            + -3.393364710807e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.974460500155e-15 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.106566929257e-13 * (floor(code / 4) - 2 * floor(code / 8))
            + -1.126136746675e-13 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.477493741206e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.860675845874e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 8.134676394154e-17 * code * code;
        at_37 = 3.395970750961e-13
            + -2.983019646740e-15 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.252411193915e-15 * (floor(code / 2) - 2 * floor(code / 4))
            + -9.857563646684e-14 * (floor(code / 4) - 2 * floor(code / 8))
            + -9.989919937120e-14 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.029673454161e-14 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.627813842469e-13 * (floor(code / 32) - 2 * floor(code / 64))
            + 7.245120020759e-17 * code * code;
        core_d2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c2;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.935500269520e-08
            + -4.480082799610e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -7.667110495604e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.402616834323e-09 * (floor(code / 4) - 2 * floor(code / 8))
            + -2.515651061770e-09 * (floor(code / 8) - 2 * floor(code / 16))
            + -4.727209929449e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -9.374883534959e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.565736806506e-12 * code * code;
        at_37 = 1.782408884778e-08
            + -4.220105836572e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -7.182198449734e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -1.305598228991e-09 * (floor(code / 4) - 2 * floor(code / 8))
            + -2.326347982317e-09 * (floor(code / 8) - 2 * floor(code / 16))
            + -4.355270463041e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -8.636778856238e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 1.432429924752e-12 * code * code;
        core_c2 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_d3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.281287618843e-08
            + -1.213059807743e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.305197412320e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -4.605451481334e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -9.265210011978e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.838859044707e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -3.662993637497e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 3.235877233741e-13 * code * code;
        at_37 = 1.230935411540e-08
            + -1.123160144476e-10 * (floor(code / 1) - 2 * floor(code / 2))
            + -2.130115814341e-10 * (floor(code / 2) - 2 * floor(code / 4))
            + -4.268133075801e-10 * (floor(code / 4) - 2 * floor(code / 8))
            + -8.567419518310e-10 * (floor(code / 8) - 2 * floor(code / 16))
            + -1.697886305646e-09 * (floor(code / 16) - 2 * floor(code / 32))
            + -3.384079015751e-09 * (floor(code / 32) - 2 * floor(code / 64))
            + 2.816566713512e-13 * code * code;
        core_d3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

analog function real core_c3;
    input t, code;
    real t, code, at_27, at_37;
    begin
        at_27 = 1.355534975361e-13
            + -3.672979771753e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + -5.442833240543e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + -8.936582602657e-15 * (floor(code / 4) - 2 * floor(code / 8))
            + -8.531690629221e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + -3.302832371026e-16 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.510560382210e-14 * (floor(code / 32) - 2 * floor(code / 64))
            + 6.872870811184e-18 * code * code;
        at_37 = 1.202832692558e-13
            + -3.531447157635e-16 * (floor(code / 1) - 2 * floor(code / 2))
            + -4.387180931000e-16 * (floor(code / 2) - 2 * floor(code / 4))
            + -8.330756781006e-15 * (floor(code / 4) - 2 * floor(code / 8))
            + -7.883556784329e-15 * (floor(code / 8) - 2 * floor(code / 16))
            + 2.404828430833e-16 * (floor(code / 16) - 2 * floor(code / 32))
            + -1.357759846124e-14 * (floor(code / 32) - 2 * floor(code / 64))
            + 6.551262659843e-18 * code * code;
        core_c3 = at_27 + (at_37 - at_27) * (t - 27) / 10.0;
    end
endfunction

