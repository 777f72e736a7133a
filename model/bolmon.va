// BOLMON behavioural model: the OTA and the selected feedback string
`include "disciplines.vams"
`include "constants.vams"

// ln(1 + exp(x)) without overflow, and 1 / (1 + exp(x)), the share that a knee at x = 0 lets through
`define softplus(x) (max((x), 0) + ln(1 + exp(-abs(x))))
`define fade(x) exp(-`softplus(x))

// OTA as a transadmittance and an output admittance, with its load outside.
// Gm(s) r0 = a0 / (1 + s/w1) * zero pair / pole pair * (1 - s/wr) / (1 + s/wa)
// Yo(s) = g0 + g1 (s/wo1) / ((1 + s/wo1) (1 + s/wo2)) + s co
// Large signal: the pair's tanh, and a drive that fades as OUT reaches a rail or its current a limit and is held
// off for the inner stages' saturation delay once it turns, so that no state winds up.
module bolmon_ota(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical x, q, v, y, u, l, w, sh, sl;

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
    parameter real headroom_low = 0.05;
    parameter real headroom_high = 0.05;
    parameter real isource = 1e-4 from (0:inf);
    parameter real isink = 1e-4 from (0:inf);
    parameter real sat_low = 0 from [0:inf);
    parameter real sat_high = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);

    // The drive fades in steps of RAIL_WIDTH or LIMIT_WIDTH. It is held where it has fallen by about e^-HOLD,
    // the hold's share of the largest drive, so the knees sit HOLD steps before the rails and limits.
    localparam real RAIL_WIDTH = 5e-3;
    localparam real LIMIT_WIDTH = 1e-2;
    localparam real HOLD = 11;

    localparam real CLAMP_SLOPE = 0.1;
    localparam real CLAMP_KNEE = 20e-3;
    localparam real CLAMP_WIDTH = 2e-3;

    real w1, wz, wp, wr, wa, wo1, wo2, vid, linear, drive, current, high, low, room_up, room_down, pushing, clamp;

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

        // anti-windup: the drive that pushes OUT into a rail, or its current past the source or sink limit, fades
        // there, as the inner stages saturate
        current = V(u) / r0 - g0 * (V(out) - vout_op) - g1 * V(w);
        high = V(vdd) - headroom_high;
        low = V(vss) + headroom_low;
        room_up = `fade((V(out) - high) / RAIL_WIDTH + HOLD) * `fade((current / isource - 1) / LIMIT_WIDTH + HOLD);
        room_down = `fade((low - V(out)) / RAIL_WIDTH + HOLD) * `fade((-current / isink - 1) / LIMIT_WIDTH + HOLD);

        // saturation: while the drive holds OUT on a rail the inner stages saturate, and once it turns they take
        // sat_high or sat_low to come back, with the drive held off meanwhile
        pushing = 0.5 * (1 + tanh(10 * vid / linear));
        I(sh) <+ V(sh) + ddt(V(sh)) * sat_high / `M_LN2 - pushing * `fade((high - 3 * RAIL_WIDTH - V(out)) / RAIL_WIDTH);
        I(sl) <+ V(sl) + ddt(V(sl)) * sat_low / `M_LN2 - (1 - pushing) * `fade((V(out) - low - 3 * RAIL_WIDTH) / RAIL_WIDTH);
        room_up = room_up * `fade((V(sl) - 0.5) / 0.02);
        room_down = room_down * `fade((V(sh) - 0.5) / 0.02);
        drive = drive * ((drive > 0) ? room_up : room_down);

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

        // a stiff clamp just past each rail keeps the operating point's search from running far beyond them
        clamp = `softplus((V(out) - high - CLAMP_KNEE) / CLAMP_WIDTH) - `softplus((low - CLAMP_KNEE - V(out)) / CLAMP_WIDTH);
        I(out) <+ -V(u) / r0 + g0 * (V(out) - vout_op) + g1 * V(w) + CLAMP_SLOPE * CLAMP_WIDTH * clamp;

        // OpenVAF drops this charge when it shares a contribution with the terms above, so it stands alone
        I(out) <+ ddt(co * V(out));
        I(inn) <+ cin * ddt(V(inn));
    end
endmodule

// selected string: Rf in four sections with the string's own capacitance spread over the three inner nodes,
// Cf across the whole, the sense node's capacitance, the force gate from the sense node to IN, and the force
// gate's n+ junction that catches IN below ground when OUT can't carry the photocurrent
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
    parameter real vin_min = -0.55 from (-inf:0);

    // the junction as a steep knee, 10 mS past it
    localparam real KNEE_WIDTH = 5e-3;
    localparam real KNEE_SLOPE = 1e-2;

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
        I(in) <+ -KNEE_SLOPE * KNEE_WIDTH * `softplus((vin_min - V(in)) / KNEE_WIDTH);
    end
endmodule
