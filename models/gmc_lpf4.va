// ----------------------------------------------------------------------
// gmc_lpf4.va  Behavioural model of the fourth-order 2gm-C filter
// ----------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"
`include "gmc_lpf4_table.vams"

module gmc_lpf4(VDDA, VSS, IN, OUT, IBIAS);
    inout      VDDA, VSS, IN, OUT, IBIAS;
    electrical VDDA, VSS, IN, OUT, IBIAS, x1, x2, x3;

    // MIM corner, as the kit's cap_mim_m3_1 reads it
    (* type="instance" *) parameter real camimc = 2.00e-15 from (0:inf);
    (* type="instance" *) parameter real cpmimc = 0.19e-15 from [0:inf);
    (* type="instance" *) parameter real dwc    = -0.025   from (-1:1);

    real tc, vt, iin, li_eq, vref, nref;
    real cunit, c1, c2, c3, c4;
    real i1, i2, i3, i4, n1, n2, n3, n4, g1, g2, g3, g4, l1, l2, l3, l4;

    // ---- Table lookup ------------------------------------------------------
    // Piecewise-linear through three points, the end segments extended.

    analog function real pwl3;
        input u, u0, u1, u2, w0, w1, w2;
        real  u, u0, u1, u2, w0, w1, w2;
        begin
            if (u <= u1)
                pwl3 = w0 + (w1 - w0) * (u - u0) / (u1 - u0);
            else
                pwl3 = w1 + (w2 - w1) * (u - u1) / (u2 - u1);
        end
    endfunction

    // Rows by temperature, columns by ln of the current. OpenVAF returns
    // wrong values for a function call nested in another call's
    // arguments, so every call here is a statement of its own.
    analog function real grid;
        input t, q, a0, a1, a2, b0, b1, b2, d0, d1, d2;
        real  t, q, a0, a1, a2, b0, b1, b2, d0, d1, d2;
        real  q0, q1, q2, ra, rb, rd;
        begin
            q0 = ln(`TABLE_I0);
            q1 = ln(`TABLE_I1);
            q2 = ln(`TABLE_I2);
            ra = pwl3(q, q0, q1, q2, a0, a1, a2);
            rb = pwl3(q, q0, q1, q2, b0, b1, b2);
            rd = pwl3(q, q0, q1, q2, d0, d1, d2);
            grid = pwl3(t, `TABLE_T0, `TABLE_T1, `TABLE_T2, ra, rb, rd);
        end
    endfunction

    // nN + nP of a stage at its current
    analog function real nsum;
        input t, i;
        real  t, i, nn, np;
        begin
            nn   = grid(t, ln(i), `N_N_T0, `N_N_T1, `N_N_T2);
            np   = grid(t, ln(i), `N_P_T0, `N_P_T1, `N_P_T2);
            nsum = nn + np;
        end
    endfunction

    // VGSN + VSGP, the level shift of a stage at its current
    analog function real shift;
        input t, i;
        real  t, i, vn, vp;
        begin
            vn    = grid(t, ln(i), `VGS_N_T0, `VGS_N_T1, `VGS_N_T2);
            vp    = grid(t, ln(i), `VGS_P_T0, `VGS_P_T1, `VGS_P_T2);
            shift = vn + vp;
        end
    endfunction

    analog begin
        tc = $temperature - `P_CELSIUS0;
        vt = $vt;

        // IBIAS: the NMOS mirror's input, in weak inversion
        li_eq = ln(`MODEL_IEQ_NOM);
        vref  = grid(tc, li_eq, `VGS_N_T0, `VGS_N_T1, `VGS_N_T2);
        nref  = grid(tc, li_eq, `N_N_T0, `N_N_T1, `N_N_T2);
        iin   = `MODEL_IBIAS_NOM * limexp((V(IBIAS, VSS) - vref) / (nref * vt));
        I(IBIAS, VSS) <+ iin;
        I(VDDA, VSS)  <+ `MODEL_KIQ * iin;

        // stage currents through the mirrors, and each stage's gm and level
        i1 = `MODEL_K1 * iin;
        i2 = `MODEL_K2 * iin;
        i3 = `MODEL_K3 * iin;
        i4 = `MODEL_K4 * iin;
        n1 = nsum(tc, i1);
        n2 = nsum(tc, i2);
        n3 = nsum(tc, i3);
        n4 = nsum(tc, i4);
        g1 = i1 / (vt * n1);
        g2 = i2 / (vt * n2);
        g3 = i3 / (vt * n3);
        g4 = i4 / (vt * n4);
        l1 = shift(tc, i1);
        l2 = shift(tc, i2);
        l3 = shift(tc, i3);
        l4 = shift(tc, i4);

        // node capacitance: the group's MIM units and the node's wiring
        cunit = camimc * (`CAP_UNIT_W + dwc) * (`CAP_UNIT_L + dwc)
              + cpmimc * 2 * ((`CAP_UNIT_W + dwc) + (`CAP_UNIT_L + dwc));
        c1 = `CAP_UNITS * cunit + `CWIRE_1;
        c2 = `CAP_UNITS * cunit + `CWIRE_2;
        c3 = `CAP_UNITS * cunit + `CWIRE_3;
        c4 = `CAP_UNITS * cunit + `CWIRE_4;

        // rise, fall, rise, fall
        I(VSS, x1)  <+ g1 * (V(IN, VSS) + l1 - V(x1, VSS));
        I(x1, VSS)  <+ c1 * ddt(V(x1, VSS));
        I(VSS, x2)  <+ g2 * (V(x1, VSS) - l2 - V(x2, VSS));
        I(x2, VSS)  <+ c2 * ddt(V(x2, VSS));
        I(VSS, x3)  <+ g3 * (V(x2, VSS) + l3 - V(x3, VSS));
        I(x3, VSS)  <+ c3 * ddt(V(x3, VSS));
        I(VSS, OUT) <+ g4 * (V(x3, VSS) - l4 - V(OUT, VSS));
        I(OUT, VSS) <+ c4 * ddt(V(OUT, VSS));
    end
endmodule
