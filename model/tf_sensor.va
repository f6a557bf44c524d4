// ----------------------------------------------------------------------------
// tf_sensor.va    event-free frequency model of the sensor macro
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module tf_sensor(vdd, vss, vref, en, range, out);
    inout vdd, vss, vref, en, range, out;
    electrical vdd, vss, vref, en, range, out;
    electrical phase;

    // ------------------------------------------------------------------------
    // Block figures at -40, -20, 0, 27, 50, 85 and 125 C
    // ------------------------------------------------------------------------
    // Defaults are the typical corner's terms (tt, 1.20 V), taken from the
    // model bench of the sign-off run of commit dafbc8d with the core extracted.
    // Charge and discharge current at vc, A
    parameter real ic_m40  = 2.7633e-06;
    parameter real ic_m20  = 2.5915e-06;
    parameter real ic_0    = 2.4134e-06;
    parameter real ic_27   = 2.1635e-06;
    parameter real ic_50   = 1.9420e-06;
    parameter real ic_85   = 1.5890e-06;
    parameter real ic_125  = 1.1619e-06;
    parameter real id_m40  = 2.6489e-06;
    parameter real id_m20  = 2.4945e-06;
    parameter real id_0    = 2.3325e-06;
    parameter real id_27   = 2.1022e-06;
    parameter real id_50   = 1.8960e-06;
    parameter real id_85   = 1.5645e-06;
    parameter real id_125  = 1.1615e-06;

    // Threshold difference vh - vl at vref = vref_nom, V
    parameter real dv_m40  = 1.4972e-01;
    parameter real dv_m20  = 1.4971e-01;
    parameter real dv_0    = 1.4971e-01;
    parameter real dv_27   = 1.4970e-01;
    parameter real dv_50   = 1.4969e-01;
    parameter real dv_85   = 1.4968e-01;
    parameter real dv_125  = 1.4966e-01;

    // Capacitance at vc, fast and slow speed, F
    parameter real cf_m40  = 3.3405e-12;
    parameter real cf_m20  = 3.3408e-12;
    parameter real cf_0    = 3.3410e-12;
    parameter real cf_27   = 3.3414e-12;
    parameter real cf_50   = 3.3417e-12;
    parameter real cf_85   = 3.3421e-12;
    parameter real cf_125  = 3.3427e-12;
    parameter real cs_m40  = 1.3298e-11;
    parameter real cs_m20  = 1.3299e-11;
    parameter real cs_0    = 1.3300e-11;
    parameter real cs_27   = 1.3302e-11;
    parameter real cs_50   = 1.3303e-11;
    parameter real cs_85   = 1.3304e-11;
    parameter real cs_125  = 1.3306e-11;

    // Comparator delays as the period counts them, fast and slow speed, s
    parameter real tuf_m40 = 3.3666e-08;
    parameter real tuf_m20 = 3.5838e-08;
    parameter real tuf_0   = 3.8368e-08;
    parameter real tuf_27  = 4.2558e-08;
    parameter real tuf_50  = 4.7117e-08;
    parameter real tuf_85  = 5.6833e-08;
    parameter real tuf_125 = 7.5873e-08;
    parameter real tdf_m40 = 1.2110e-08;
    parameter real tdf_m20 = 1.2733e-08;
    parameter real tdf_0   = 1.3430e-08;
    parameter real tdf_27  = 1.4499e-08;
    parameter real tdf_50  = 1.5508e-08;
    parameter real tdf_85  = 1.7427e-08;
    parameter real tdf_125 = 2.0794e-08;
    parameter real tus_m40 = 4.4203e-08;
    parameter real tus_m20 = 4.7483e-08;
    parameter real tus_0   = 5.1335e-08;
    parameter real tus_27  = 5.7764e-08;
    parameter real tus_50  = 6.4804e-08;
    parameter real tus_85  = 7.9928e-08;
    parameter real tus_125 = 1.1007e-07;
    parameter real tds_m40 = 7.3181e-09;
    parameter real tds_m20 = 7.0844e-09;
    parameter real tds_0   = 6.7162e-09;
    parameter real tds_27  = 5.4724e-09;
    parameter real tds_50  = 5.2883e-09;
    parameter real tds_85  = 6.0856e-09;
    parameter real tds_125 = 7.6331e-09;

    // ------------------------------------------------------------------------
    // Ports
    // ------------------------------------------------------------------------
    // Supply currents from the idd bench at tt: 27.6 uA enabled at 27 C and
    // 41 nA in power-down at 125 C
    parameter real vref_nom  = 0.6;
    parameter real rladder   = 240e3;
    parameter real idd_on    = 27.6e-6;
    parameter real idd_pd    = 41e-9;
    parameter real rout      = 100;
    parameter real vlogic    = 0.03;
    parameter real sharpness = 20;

    // The phase node holds cycles as volts. The reset conductance empties it
    // within about 10 ns while en is low.
    parameter real cphase    = 1e-12;
    parameter real greset    = 1e-4;

    real temp, level, run, slow;
    real ic, id, dv, c, td_up, td_dn, f;

    // Piecewise-linear interpolation over the seven temperatures, extended
    // linearly past both ends
    analog function real table7;
        input t, y0, y1, y2, y3, y4, y5, y6;
        real t, y0, y1, y2, y3, y4, y5, y6;
        begin
            if (t < -20)
                table7 = y0 + (y1 - y0) * (t + 40) / 20;
            else if (t < 0)
                table7 = y1 + (y2 - y1) * (t + 20) / 20;
            else if (t < 27)
                table7 = y2 + (y3 - y2) * t / 27;
            else if (t < 50)
                table7 = y3 + (y4 - y3) * (t - 27) / 23;
            else if (t < 85)
                table7 = y4 + (y5 - y4) * (t - 50) / 35;
            else
                table7 = y5 + (y6 - y5) * (t - 85) / 40;
        end
    endfunction

    analog begin
        temp  = $temperature - `P_CELSIUS0;
        level = 0.5 * V(vdd, vss);
        run   = 0.5 * (1 + tanh((V(en, vss) - level) / vlogic));
        slow  = 0.5 * (1 + tanh((V(range, vss) - level) / vlogic));

        // Terms, the currents interpolated in their logarithm
        ic = exp(table7(temp, ln(ic_m40), ln(ic_m20), ln(ic_0), ln(ic_27),
                        ln(ic_50), ln(ic_85), ln(ic_125)));
        id = exp(table7(temp, ln(id_m40), ln(id_m20), ln(id_0), ln(id_27),
                        ln(id_50), ln(id_85), ln(id_125)));
        dv = table7(temp, dv_m40, dv_m20, dv_0, dv_27, dv_50, dv_85, dv_125)
             * V(vref, vss) / vref_nom;
        c  = table7(temp, cf_m40, cf_m20, cf_0, cf_27, cf_50, cf_85, cf_125)
             * (1 - slow)
             + table7(temp, cs_m40, cs_m20, cs_0, cs_27, cs_50, cs_85, cs_125)
             * slow;
        td_up = table7(temp, tuf_m40, tuf_m20, tuf_0, tuf_27, tuf_50, tuf_85, tuf_125)
                * (1 - slow)
                + table7(temp, tus_m40, tus_m20, tus_0, tus_27, tus_50, tus_85, tus_125)
                * slow;
        td_dn = table7(temp, tdf_m40, tdf_m20, tdf_0, tdf_27, tdf_50, tdf_85, tdf_125)
                * (1 - slow)
                + table7(temp, tds_m40, tds_m20, tds_0, tds_27, tds_50, tds_85, tds_125)
                * slow;

        // Period equation
        f = 1 / (c * dv / ic + c * dv / id + td_up + td_dn);

        // Phase
        I(phase) <+ cphase * ddt(V(phase)) - cphase * run * f
                    + greset * (1 - run) * V(phase);

        // Output low at zero phase, rising a quarter cycle later
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) * run * 0.5
                        * (1 - tanh(sharpness * cos(`M_TWO_PI * V(phase))))) / rout;

        // Supply and reference currents
        I(vdd, vss)  <+ idd_pd + (idd_on - idd_pd) * run;
        I(vref, vss) <+ run * V(vref, vss) / rladder;
    end
endmodule
