// Modrin charge pump, event-free behavioural model fitted from the transistor runs
`include "constants.vams"
`include "disciplines.vams"

module modrin_model(VDD, VSS, IREF, EN, UP, DN, OUT);
    inout VDD, VSS, IREF, EN, UP, DN, OUT;
    electrical VDD, VSS, IREF, EN, UP, DN, OUT;
    electrical XU1, XU2, XU, XD1, XD2, XD, M;   // switch delay chains, replica loop memory

    // STATIC CURVES
    parameter real vmid = 0.85;          // V, centre of the fitted range
    parameter real vlow = 0.6;           // V, polynomials held constant below
    parameter real vhigh = 1.15;         // V, and above
    parameter real vsoft = 0.02;         // V, rounding of that hold
    parameter real vsat = 0.05;          // V, roll-off of each source at its rail
    parameter real iup_c0 = 100e-6;      // A
    parameter real iup_c1 = 0.0;         // A/V
    parameter real iup_c2 = 0.0;         // A/V^2
    parameter real iup_c3 = 0.0;         // A/V^3
    parameter real inet_c0 = 0.0;        // A, IUP - IDN with both pairs on
    parameter real inet_c1 = 0.0;        // A/V
    parameter real inet_c2 = 0.0;        // A/V^2
    parameter real inet_c3 = 0.0;        // A/V^3
    parameter real ileak_c0 = 0.0;       // A, out of OUT with both pairs off
    parameter real ileak_c1 = 0.0;       // A/V

    // SWITCHES
    parameter real vlogic = 0.5;         // input threshold, fraction of VDD
    parameter real vslope = 0.03;        // V, width of the input switching function
    parameter real delay_up = 190e-12;   // s, UP input to half current
    parameter real delay_dn = 190e-12;   // s, DN input to half current
    parameter real sharpness = 0.05;     // width of the conduction threshold on the delayed state
    parameter real dw_up = 0.0;          // s, extra conduction time of the UP pair per pulse
    parameter real dw_dn = 0.0;          // s, same for the DN pair
    parameter real q_inj_up = 0.0;       // C, out of OUT at UP turn-on, taken back at turn-off
    parameter real q_inj_dn = 0.0;       // C, into OUT at DN turn-on, given back at turn-off

    // REPLICA LOOP MEMORY
    parameter real k_mem = 0.0;          // 1/s, drive of the memory by one pair conducting alone
    parameter real tau_mem = 30e-9;      // s, its time constant

    // BIAS
    parameter real rref = 70e3;          // Ohm, IREF input
    parameter real iquiescent = 0.3e-3;  // A, VDD current besides the pump current

    real vdd, vout, x, xc, fup, fdn, iup, inet, idn, ileak;
    real en, sup, sdn, tauup, taudn, thup, thdn, gup, gdn;

    analog function real softplus;
        input z, s;
        real z, s;
        softplus = (z > 0) ? z + s * ln(1.0 + exp(-z / s)) : s * ln(1.0 + exp(z / s));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vout = V(OUT, VSS);

        // fitted curves on the held output voltage
        x = vout - vmid;
        xc = (vlow - vmid) + softplus(x - (vlow - vmid), vsoft) - softplus(x - (vhigh - vmid), vsoft);
        iup = iup_c0 + xc * (iup_c1 + xc * (iup_c2 + xc * iup_c3));
        inet = inet_c0 + xc * (inet_c1 + xc * (inet_c2 + xc * inet_c3));
        idn = iup - inet;
        ileak = ileak_c0 + ileak_c1 * x;
        fup = 1.0 - exp(-softplus(vdd - vout, vsoft) / vsat);
        fdn = 1.0 - exp(-softplus(vout, vsoft) / vsat);

        // inputs, lags and conduction
        en = 0.5 * (1.0 + tanh((V(EN, VSS) - vlogic * vdd) / vslope));
        sup = 0.5 * (1.0 + tanh((V(UP, VSS) - vlogic * vdd) / vslope));
        sdn = 0.5 * (1.0 + tanh((V(DN, VSS) - vlogic * vdd) / vslope));
        // Three equal lags stand in for the driver delay; the step response of the chain
        // crosses one half at 2.674 lags and rises there at 0.2468 per lag.
        tauup = delay_up / 2.674;
        taudn = delay_dn / 2.674;
        I(XU1) <+ V(XU1) - sup;
        I(XU1) <+ ddt(tauup * V(XU1));
        I(XU2) <+ V(XU2) - V(XU1);
        I(XU2) <+ ddt(tauup * V(XU2));
        I(XU) <+ V(XU) - V(XU2);
        I(XU) <+ ddt(tauup * V(XU));
        I(XD1) <+ V(XD1) - sdn;
        I(XD1) <+ ddt(taudn * V(XD1));
        I(XD2) <+ V(XD2) - V(XD1);
        I(XD2) <+ ddt(taudn * V(XD2));
        I(XD) <+ V(XD) - V(XD2);
        I(XD) <+ ddt(taudn * V(XD));

        // Lowering the threshold by d widens the conduction by 2*d/slope at both edges.
        thup = 0.5 - 0.1234 * dw_up / tauup;
        thdn = 0.5 - 0.1234 * dw_dn / taudn;
        gup = 0.5 * (1.0 + tanh((V(XU) - thup) / sharpness));
        gdn = 0.5 * (1.0 + tanh((V(XD) - thdn) / sharpness));

        // replica loop memory
        I(M) <+ V(M) - k_mem * tau_mem * (gup - gdn);
        I(M) <+ ddt(tau_mem * V(M));

        // output, reference and supply
        I(VDD, OUT) <+ en * gup * fup * iup;
        I(OUT, VSS) <+ en * gdn * fdn * idn * (1.0 + V(M));
        I(OUT, VSS) <+ -ileak;
        I(OUT, VSS) <+ -ddt(q_inj_up * V(XU) - q_inj_dn * V(XD));
        I(IREF, VSS) <+ V(IREF, VSS) / rref;
        I(VDD, VSS) <+ en * iquiescent;
    end
endmodule
