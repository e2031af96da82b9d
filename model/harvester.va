`include "constants.vams"
`include "disciplines.vams"

// rf carries the available power as a voltage in uW and draws no current
module harvester_env(rf, vstore, vout, pg, gnd);
    inout rf, vstore, vout, pg, gnd;
    electrical rf, vstore, vout, pg, gnd;
    electrical state;

    // network
    parameter real net_factor = 0.6 from (0:1];

    // rectifier: isc and voc at pref, their laws in the delivered power, and the knee
    parameter real pref = 100e-6 from (0:inf);
    parameter real isc_ref = 70e-6 from (0:inf);
    parameter real isc_exp = 1;
    parameter real voc_ref = 1.4 from (0:inf);
    parameter real voc_slope = 0.1;
    parameter real vn = 0.2 from (0:inf);

    // reverse conduction: irev at vrev, which follows the delivered power, and e-fold per vr
    parameter real irev = 1e-6 from (0:inf);
    parameter real vrev_ref = 1.5;
    parameter real vrev_slope = 0.4;
    parameter real vr = 0.05 from (0:inf);

    // limiter
    parameter real vknee = 1.7 from (0:inf);
    parameter real vsoft = 0.02 from (0:inf);
    parameter real rclamp = 100 from (0:inf);

    // load switch
    parameter real rswitch = 34 from (0:inf);

    // quiescent current, faded out below 0.1 V
    parameter real iq = 65e-9 from [0:inf);

    // detector
    parameter real vrise = 1.23 from (0:inf);
    parameter real vfall = 1.06 from (0:inf);
    parameter real vwidth = 2e-3 from (0:inf);
    parameter real tdet = 1e-6 from (0:inf);

    real pdel, ratio, on, isc, voc, vrev, v, x, up, down, s;

    analog begin
        v = V(vstore, gnd);

        // the laws are held at their value 10 dB below pref, and under it the current
        // scales with the power, so the carrier off leaves the storage open
        pdel = net_factor * max(V(rf, gnd), 0) * 1e-6;
        ratio = max(pdel / pref, 0.1);
        on = min(pdel / pref / 0.1, 1);
        isc = isc_ref * pow(ratio, isc_exp);
        voc = voc_ref + voc_slope * ln(ratio);
        vrev = vrev_ref + vrev_slope * ln(ratio);

        // forward current less reverse conduction
        I(vstore, gnd) <+ -on * (isc / (1 + limexp((v - voc) / vn)) - irev * limexp((v - vrev) / vr));

        // limiter
        x = (v - vknee) / vsoft;
        I(vstore, gnd) <+ vsoft * (x > 40 ? x : ln(1 + exp(x))) / rclamp;

        // quiescent current
        I(vstore, gnd) <+ iq * tanh(v / 0.1);

        // pg state: set above vrise, cleared below vfall, held in between
        up = 0.5 * (1 + tanh((v - vrise) / (2 * vwidth)));
        down = 0.5 * (1 - tanh((v - vfall) / (2 * vwidth)));
        s = V(state, gnd);
        I(state, gnd) <+ tdet * ddt(s) - (up * (1 - s) - down * s);

        // outputs
        V(pg, gnd) <+ s * v;
        I(vstore, vout) <+ V(vstore, vout) * s / rswitch;
    end
endmodule
