// ccii: CCII+ current conveyor, small-signal model about mid-supply
//
//   V(x) = vmid + beta(s) (V(y) - vmid) + (rx + s lx) I(x)
//   I(z) = alpha(s) I(x) + (V(z) - vmid) / rz + s cz V(z)
//   I(y) = s cy V(y)
//   beta(s)  = beta0 (1 + s / (2 pi fbz)) / ((1 + s / (2 pi fbp)) (1 + s / (2 pi fbeta)))
//   alpha(s) = alpha0 / (1 + s / (2 pi falpha qalpha) + (s / (2 pi falpha))^2)
//
// I(x), I(y), I(z) flow into the terminals; vmid = (V(vp) + V(vn)) / 2.
// Continuous time only: no offset, no slew or swing limits, no noise.

`include "constants.vams"
`include "disciplines.vams"

module ccii_va(y, x, z, vp, vn);
    inout y, x, z, vp, vn;
    electrical y, x, z, vp, vn;
    electrical xs, nq, nb, na, nd;

    parameter real beta0 = 1.0 from (0:inf);
    parameter real fbeta = 1e9 from (0:inf);
    parameter real fbz = 1e12 from (0:inf);
    parameter real fbp = 1e12 from (0:inf);
    parameter real rx = 100 from (0:inf);
    parameter real lx = 0 from [0:inf);
    parameter real alpha0 = 1.0 from (0:inf);
    parameter real falpha = 1e9 from (0:inf);
    parameter real qalpha = 0.5 from (0:inf);
    parameter real rz = 1e7 from (0:inf);
    parameter real cz = 0 from [0:inf);
    parameter real cy = 0 from [0:inf);

    // scale of the internal nodes: 1 V per mA
    localparam real rs = 1e3;

    branch (x, xs) bx;
    real vmid, ix;

    analog begin
        vmid = (V(vp) + V(vn)) / 2;

        // beta's doublet: V(nq) (1 + s/wbp) = (V(y) - vmid) (1 + s/wbz)
        I(nq) <+ V(nq) + ddt(V(nq)) / (2 * `M_PI * fbp);
        I(nq) <+ -(V(y) - vmid) - ddt(V(y) - vmid) / (2 * `M_PI * fbz);

        // beta's far pole: V(nb) = beta(s) (V(y) - vmid)
        I(nb) <+ V(nb) - beta0 * V(nq);
        I(nb) <+ ddt(V(nb)) / (2 * `M_PI * fbeta);

        // X port: follower source behind rx + s lx
        V(xs) <+ vmid + V(nb);
        V(bx) <+ rx * I(bx) + lx * ddt(I(bx));
        ix = I(bx);

        // alpha's pole pair: V(na) = rs alpha(s) I(x), V(nd) = s V(na) / wa
        I(nd) <+ V(nd) - ddt(V(na)) / (2 * `M_PI * falpha);
        I(na) <+ V(na) - alpha0 * rs * ix;
        I(na) <+ ddt(V(na)) / (2 * `M_PI * falpha * qalpha) + ddt(V(nd)) / (2 * `M_PI * falpha);

        // Z port: copy of I(x), with its R and C
        I(z, vn) <+ V(na) / rs;
        I(z, vn) <+ (V(z) - vmid) / rz + cz * ddt(V(z, vn));

        // Y port: its capacitance
        I(y, vn) <+ cy * ddt(V(y, vn));
    end
endmodule
