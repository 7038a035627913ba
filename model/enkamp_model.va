// enkamp behavioural model: AM-AM and AM-PM on the input's envelope at f0

`include "disciplines.vams"
`include "constants.vams"

module enkamp_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical q;

    parameter real f0 = 2.44e9 from (0:inf);
    parameter real rin = 100 from (0:inf);
    parameter real rout = 100 from (0:inf);
    // floor is a Verilog-A keyword, so the floor of the squared envelope is a2_floor
    parameter real a2_floor = 1e-18 from (0:inf);

    // small-signal gain into rout, limit, knee, expansion (bounded and monotonic for
    // 0 <= b <= 3 a)
    parameter real g = 1 from (0:inf);
    parameter real vsat = 1 from (0:inf);
    parameter real p = 2 from [1:inf);
    parameter real a = 0 from [0:inf);
    parameter real b = 0 from [0:inf);

    // share of the output stage's cells that are on (pc2:0), which scales gm and the peak
    // current alike on a fixed load line
    parameter real fraction = 1 from (0:1];

    // AM-PM scale, its knee in A^2, rise, sharpness and fold-back (bounded for fold >= 1), and
    // the small-signal phase
    parameter real ampm = 0;
    parameter real a2_knee = 1 from (0:inf);
    parameter real rise = 1 from [1:inf);
    parameter real sharpness = 0.5 from (0:inf);
    parameter real fold = 1 from [1:inf);
    parameter real phi0 = 0;

    real w0, x, a2, expand, u2, r, ls, z, softplus, phi, y;

    analog begin
        w0 = 2 * `M_PI * f0;

        // input
        I(inp, inn) <+ V(inp, inn) / rin;
        x = V(inp, inn);

        // quadrature, V(q) = (dx/dt) / w0
        I(q) <+ V(q);
        I(q) <+ -ddt(x) / w0;

        // The floor keeps a2 positive at zero drive, where the derivatives of pow() would
        // otherwise be nan.
        a2 = x * x + V(q) * V(q) + a2_floor;

        // Vout = vsat u / (1 + u^(2p))^(1/(2p)), u = g A (1 + a A^2) / (1 + b A^2) / vsat,
        // as the ratio r = Vout / A. A segment fraction f takes g and vsat to f g and f vsat,
        // so u is unchanged and the output scales by f: gain and the compression output both
        // move by 20 log f, at the same drive.
        expand = (1 + a * a2) / (1 + b * a2);
        u2 = g * g * a2 * expand * expand / (vsat * vsat);
        r = fraction * g * expand / pow(1 + pow(u2, p), 1 / (2 * p));

        // phi = phi0 + ampm s^rise / (1 + s^(2 sharpness rise))^(fold / (2 sharpness)),
        // s = A^2 / a2_knee, in logs. ln(1 + e^z) is taken as max(z, 0) + ln(1 + e^-|z|), so a
        // sharp knee far below the drive can't overflow.
        ls = ln(a2 / a2_knee);
        z = 2 * sharpness * rise * ls;
        softplus = max(z, 0) + ln(1 + exp(-abs(z)));
        phi = phi0 + ampm * exp(rise * ls - fold * softplus / (2 * sharpness));

        // With x = A cos(w0 t) and V(q) = -A sin(w0 t), y = r A cos(w0 t + phi), so a positive
        // phi (and a positive ampm) is a phase lead of the output.
        y = r * (x * cos(phi) + V(q) * sin(phi));

        // Thevenin output, 2 y behind rout, so a load of rout sees y
        I(outp, outn) <+ (V(outp, outn) - 2 * y) / rout;
    end
endmodule
