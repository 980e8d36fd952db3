// ----------------------------------------------------------------------
// ecg_preamp.va  Behavioural model of the two-stage Miller preamp
// ----------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"
`include "ecg_preamp_table.vams"

// M6 softplus: ln(1 + e^4) at the operating point, unit slope there
`define M6_KNEE  4
`define M6_FLOOR 4.01815
`define M6_SLOPE 4.09174

module ecg_preamp(VDDA, VSS, INP, INN, OUT, IBIAS);
    inout      VDDA, VSS, INP, INN, OUT, IBIAS;
    electrical VDDA, VSS, INP, INN, OUT, IBIAS, n1, dm;

    // input offset (OUT minus INP in unity gain), added to the extraction's
    (* type="instance" *) parameter real vos    = 0        from [-0.1:0.1];

    // MIM corner, as the kit's cap_mim_m3_1 reads it
    (* type="instance" *) parameter real camimc = 2.00e-15 from (0:inf);
    (* type="instance" *) parameter real cpmimc = 0.19e-15 from [0:inf);
    (* type="instance" *) parameter real dwc    = -0.025   from (-1:1);

    real tc, ut, vsg, nut, kiq, iref, scale, knee;
    real gm1, g1, c1, gm_load, c_load, gm2, g2, c2, v1, vdm, offset;
    real cunit, cc, itail, isecond, ihalf, idm, i6, i7, vn1, vout;

    // ---- Table lookup ------------------------------------------------------
    // Piecewise-linear in temperature through three rows, the end
    // segments extended. Every call stands alone, because OpenVAF
    // returns wrong values for a call nested in another call's arguments.

    analog function real by_temp;
        input t, w0, w1, w2;
        real  t, w0, w1, w2;
        begin
            if (t <= `TABLE_T1)
                by_temp = w0 + (w1 - w0) * (t - `TABLE_T0) / (`TABLE_T1 - `TABLE_T0);
            else
                by_temp = w1 + (w2 - w1) * (t - `TABLE_T1) / (`TABLE_T2 - `TABLE_T1);
        end
    endfunction

    // ln(1 + e^x): exponential below the knee, linear above it
    analog function real softplus;
        input x;
        real  x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        tc = $temperature - `P_CELSIUS0;
        ut = $vt;

        // ---- Reference and supply ------------------------------------------
        // IBIAS is the PMOS mirror's diode, from VDDA, and every current
        // of the preamp follows it. A pure exponential there defeated
        // ngspice's gmin stepping, so the diode turns linear above its
        // operating point, where it keeps the extraction's slope.
        vsg   = by_temp(tc, `VSG_T);
        nut   = by_temp(tc, `NUT_T);
        kiq   = by_temp(tc, `KIQ_T);
        knee  = softplus(2 * ln(2) * (V(VDDA, IBIAS) - vsg) / nut);
        iref  = `IBIAS_NOM * knee / ln(2);
        scale = iref / `IBIAS_NOM;
        I(VDDA, IBIAS) <+ iref;
        I(VDDA, VSS)   <+ (kiq - 1) * iref;

        // ---- Elements at the temperature -----------------------------------
        // Transconductances and output conductances scale with the
        // bias, as in weak inversion.
        gm1     = scale * by_temp(tc, `GM1_T);
        g1      = scale * by_temp(tc, `G1_T);
        c1      = by_temp(tc, `C1_T);
        gm_load = scale * by_temp(tc, `GM_LOAD_T);
        c_load  = by_temp(tc, `C_LOAD_T);
        gm2     = scale * by_temp(tc, `GM2_T);
        g2      = scale * by_temp(tc, `G2_T);
        c2      = by_temp(tc, `C2_T);
        v1      = by_temp(tc, `V1_T);
        vdm     = by_temp(tc, `VDM_T);
        offset  = by_temp(tc, `VOS_T) + vos;

        cunit = camimc * (`CAP_UNIT_W + dwc) * (`CAP_UNIT_L + dwc)
              + cpmimc * 2 * ((`CAP_UNIT_W + dwc) + (`CAP_UNIT_L + dwc));
        cc    = `CC_UNITS * cunit + `CC_WIRE;

        // ---- Input pair and load mirror ------------------------------------
        // The pair steers at most the tail current; ihalf is the share
        // that moves from one side to the other.
        itail = `I_TAIL * scale;
        ihalf = 0.5 * itail * tanh(gm1 * (V(INP, INN) + offset) / itail);
        idm   = gm_load * (V(dm, VSS) - vdm);
        I(dm, VSS) <+ idm - ihalf + c_load * ddt(V(dm, VSS));
        I(n1, VSS) <+ idm + ihalf + g1 * (V(n1, VSS) - v1) + c1 * ddt(V(n1, VSS));
        I(n1, OUT) <+ cc * ddt(V(n1, OUT));

        // n1 held inside VSS and 0.3 V below VDDA on overload
        vn1 = V(n1, VSS);
        I(n1, VSS) <+ itail * (limexp((vn1 - V(VDDA, VSS) + 0.3) / ut) - limexp(-vn1 / ut));

        // ---- Second stage --------------------------------------------------
        // M6 against the cascoded source M7, each fading as its drain
        // reaches its rail. M6 follows n1 with slope gm2 and never
        // sources current.
        vout    = V(OUT, VSS);
        isecond = `I_SECOND * scale;
        knee    = softplus(`M6_SLOPE * gm2 * (vn1 - v1) / isecond + `M6_KNEE);
        i6 = isecond * knee / `M6_FLOOR * (1 - limexp(-vout / ut));
        i7 = isecond * (1 - limexp((vout - V(VDDA, VSS)) / ut));
        I(OUT, VSS) <+ i6 - i7 + g2 * (vout - `VOUT_Q) + c2 * ddt(vout);
    end
endmodule
