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
    // Defaults are the typical corner's (tt, 1.20 V), from the model bench.
    // Charge and discharge current at vc, A
    parameter real ic_m40  = 4.0e-6;
    parameter real ic_m20  = 3.2e-6;
    parameter real ic_0    = 2.6e-6;
    parameter real ic_27   = 2.0e-6;
    parameter real ic_50   = 1.5e-6;
    parameter real ic_85   = 1.0e-6;
    parameter real ic_125  = 0.55e-6;
    parameter real id_m40  = 4.0e-6;
    parameter real id_m20  = 3.2e-6;
    parameter real id_0    = 2.6e-6;
    parameter real id_27   = 2.0e-6;
    parameter real id_50   = 1.5e-6;
    parameter real id_85   = 1.0e-6;
    parameter real id_125  = 0.55e-6;

    // Threshold difference vh - vl at vref = vref_nom, V
    parameter real dv_m40  = 0.15;
    parameter real dv_m20  = 0.15;
    parameter real dv_0    = 0.15;
    parameter real dv_27   = 0.15;
    parameter real dv_50   = 0.15;
    parameter real dv_85   = 0.15;
    parameter real dv_125  = 0.15;

    // Capacitance at vc, fast and slow speed, F
    parameter real cf_m40  = 3.3e-12;
    parameter real cf_m20  = 3.3e-12;
    parameter real cf_0    = 3.3e-12;
    parameter real cf_27   = 3.3e-12;
    parameter real cf_50   = 3.3e-12;
    parameter real cf_85   = 3.3e-12;
    parameter real cf_125  = 3.3e-12;
    parameter real cs_m40  = 13.2e-12;
    parameter real cs_m20  = 13.2e-12;
    parameter real cs_0    = 13.2e-12;
    parameter real cs_27   = 13.2e-12;
    parameter real cs_50   = 13.2e-12;
    parameter real cs_85   = 13.2e-12;
    parameter real cs_125  = 13.2e-12;

    // Comparator delays as the period counts them, fast and slow speed, s
    parameter real tuf_m40 = 10e-9;
    parameter real tuf_m20 = 10e-9;
    parameter real tuf_0   = 10e-9;
    parameter real tuf_27  = 10e-9;
    parameter real tuf_50  = 10e-9;
    parameter real tuf_85  = 10e-9;
    parameter real tuf_125 = 10e-9;
    parameter real tdf_m40 = 10e-9;
    parameter real tdf_m20 = 10e-9;
    parameter real tdf_0   = 10e-9;
    parameter real tdf_27  = 10e-9;
    parameter real tdf_50  = 10e-9;
    parameter real tdf_85  = 10e-9;
    parameter real tdf_125 = 10e-9;
    parameter real tus_m40 = 10e-9;
    parameter real tus_m20 = 10e-9;
    parameter real tus_0   = 10e-9;
    parameter real tus_27  = 10e-9;
    parameter real tus_50  = 10e-9;
    parameter real tus_85  = 10e-9;
    parameter real tus_125 = 10e-9;
    parameter real tds_m40 = 10e-9;
    parameter real tds_m20 = 10e-9;
    parameter real tds_0   = 10e-9;
    parameter real tds_27  = 10e-9;
    parameter real tds_50  = 10e-9;
    parameter real tds_85  = 10e-9;
    parameter real tds_125 = 10e-9;

    // ------------------------------------------------------------------------
    // Ports
    // ------------------------------------------------------------------------
    parameter real vref_nom  = 0.6;
    parameter real rladder   = 240e3;
    parameter real idd_on    = 29e-6;
    parameter real idd_pd    = 0.1e-9;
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
