// BOLMON behavioural model: the OTA and the selected feedback string
`include "disciplines.vams"
`include "constants.vams"

// OTA as a transadmittance and an output admittance, with its load outside.
// Gm(s) r0 = a0 / (1 + s/w1) * zero pair / pole pair * (1 - s/wr) / (1 + s/wa)
// Yo(s) = g0 + g1 (s/wo1) / ((1 + s/wo1) (1 + s/wo2)) + s co
module bolmon_ota(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical x, q, v, y, u, l, w;

    parameter real a0 = 1e5 from (1:inf);
    parameter real r0 = 1e5 from (0:inf);
    parameter real f1 = 100 from (0:inf);
    parameter real fz = 5e6 from (0:inf);
    parameter real qz = 0.5 from (0:inf);
    parameter real fp = 5e6 from (0:inf);
    parameter real qp = 0.5 from (0:inf);
    parameter real fr = 1e8 from (0:inf);
    parameter real fa = 1e8 from (0:inf);
    parameter real g0 = 1e-5 from [0:inf);
    parameter real g1 = 0 from [0:inf);
    parameter real fo1 = 1e3 from (0:inf);
    parameter real fo2 = 1e7 from (0:inf);
    parameter real co = 0 from [0:inf);
    parameter real vout_op = 0.8;
    parameter real vos = 0;
    parameter real linear_rise = 0.08 from (0:inf);
    parameter real linear_fall = 0.08 from (0:inf);
    parameter real vout_min = 0.05;
    parameter real vout_max = 1.7;
    parameter real cin = 0 from [0:inf);

    real w1, wz, wp, wr, wa, wo1, wo2, vid, linear, drive, clamp;

    analog begin
        w1 = `M_TWO_PI * f1;
        wz = `M_TWO_PI * fz;
        wp = `M_TWO_PI * fp;
        wr = `M_TWO_PI * fr;
        wa = `M_TWO_PI * fa;
        wo1 = `M_TWO_PI * fo1;
        wo2 = `M_TWO_PI * fo2;

        // first stage: the pair's current saturates at the tail current, which sets the slew rate
        vid = V(inp) - V(inn) + vos;
        linear = (vid > 0) ? linear_rise : linear_fall;
        drive = a0 * linear * tanh(vid / linear);

        // output limits as stiff soft clamps at the output
        clamp = 1e-3 * (ln(1 + exp((V(out) - vout_max) / 0.01)) - ln(1 + exp((vout_min - V(out)) / 0.01)));

        // dominant pole
        I(x) <+ V(x) + ddt(V(x)) / w1 - drive;

        // double pole-zero cancellation: pole pair q'' / wp^2 + q' / (qp wp) + q = x, v = q' / wp
        I(v) <+ V(v) - ddt(V(q)) / wp;
        I(q) <+ V(q) + V(v) / qp + ddt(V(v)) / wp - V(x);
        I(y) <+ V(y) - (wp * wp / (wz * wz)) * (V(x) - V(q) - V(v) / qp) - (wp / (qz * wz)) * V(v) - V(q);

        // right-half-plane zero and the pole beyond it
        I(u) <+ V(u) + ddt(V(u)) / wa - V(y) + ddt(V(y)) / wr;

        // output admittance: the inner Miller loops hold the output down to 1 / g1 between wo1 and wo2
        // The high-pass is V(out) less its low-pass l, because OpenVAF loses the reactive part of ddt(V(out))
        // once it appears in two contributions.
        I(l) <+ V(l) + ddt(V(l)) / wo1 - V(out);
        I(w) <+ V(w) + ddt(V(w)) / wo2 - (V(out) - V(l));

        I(out) <+ -V(u) / r0 + g0 * (V(out) - vout_op) + g1 * V(w) + clamp;

        // OpenVAF drops this charge when it shares a contribution with the terms above, so it stands alone
        I(out) <+ ddt(co * V(out));
        I(inn) <+ cin * ddt(V(inn));
    end
endmodule

// selected string: Rf in four sections with the string's own capacitance spread over the three inner nodes,
// Cf across the whole, the sense node's capacitance, and the force gate from the sense node to IN
module bolmon_string(out, sense, in);
    inout out, sense, in;
    electrical out, sense, in;
    electrical s1, s2, s3;

    parameter real rf = 160e3 from (0:inf);
    parameter real rf_vc = 0;
    parameter real cf = 1e-12 from [0:inf);
    parameter real cb = 0 from [0:inf);
    parameter real rsw = 1e3 from (0:inf);
    parameter real cspread = 0 from [0:inf);

    real section;

    analog begin
        // each section sees a quarter of the string's voltage, so its coefficient is four times the string's
        section = rf / 4;
        I(out, s1) <+ V(out, s1) / (section * (1 + 4 * rf_vc * V(out, s1)));
        I(s1, s2) <+ V(s1, s2) / (section * (1 + 4 * rf_vc * V(s1, s2)));
        I(s2, s3) <+ V(s2, s3) / (section * (1 + 4 * rf_vc * V(s2, s3)));
        I(s3, sense) <+ V(s3, sense) / (section * (1 + 4 * rf_vc * V(s3, sense)));
        I(s1) <+ ddt(cspread / 4 * V(s1));
        I(s2) <+ ddt(cspread / 4 * V(s2));
        I(s3) <+ ddt(cspread / 4 * V(s3));
        I(out, sense) <+ ddt(cf * V(out, sense));
        I(sense) <+ ddt(cb * V(sense));
        I(sense, in) <+ V(sense, in) / rsw;
    end
endmodule
