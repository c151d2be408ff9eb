// ACM transistor

`include "disciplines.vams"

// Solve q - 1 + ln(q) = x for q by Newton steps on u = ln(q)
// Five steps from this start reach double precision from x = -700 up, and the
// closest start (x just below 0) is still 2e-9 away after four.
`define CHARGE_STEPS 5

module acm(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // model card
    parameter integer type = 1 from [-1:1] exclude 0;
    parameter real Ish = 1e-7 from (0:inf);
    parameter real n = 1.0 from (0:inf);
    parameter real VT0 = 0.5;
    parameter real gamma = 0.0 from [0:inf);
    parameter real phi0 = 0.8 from (0:inf);
    parameter real zeta = 0.0 from [0:inf);
    parameter real sigma = 0.0;
    parameter real sigma_w = sigma;
    parameter real dVw = 0.0;
    parameter real qc = 1.0 from (0:inf);
    parameter real theta = 0.0;
    parameter real theta2 = 0.0;
    parameter real delta = 0.0 from [0:inf);
    parameter real lambda = 0.0;
    parameter real Vclm = 0.3 from (0:inf);
    parameter real Coxp = 0.0 from [0:inf);
    parameter real Cov = 0.0 from [0:inf);
    parameter real Cj = 0.0 from [0:inf);
    parameter real mj = 0.5 from (0:1);
    parameter real pbj = 1.0 from (0:inf);

    // instance
    (* type="instance" *) parameter real W = 1e-6 from (0:inf);
    (* type="instance" *) parameter real L = 1e-6 from (0:inf);
    (* type="instance" *) parameter real nf = 1.0 from [1:inf);

    // Keep the constants of acm.tcl, which are the exact SI values, rather than
    // those of constants.vams.
    localparam real boltzmann = 1.380649e-23;
    localparam real electron = 1.602176634e-19;
    localparam real pinch_floor = 0.02;
    localparam real junction_knee = 0.5;

    analog function real charge;
        input x;
        real x, u, e;
        integer k;
        begin
            if (x < 0.0)
                u = x + 1.0;
            else
                u = ln(1.0 + x);
            for (k = 0; k < `CHARGE_STEPS; k = k + 1) begin
                e = exp(u);
                u = u - (e + u - 1.0 - x) / (e + 1.0);
            end
            charge = exp(u);
        end
    endfunction

    // Root u = sqrt(phi0 + Vp) of the exact pinch-off relation, with the floor of acm.tcl
    analog function real body_root;
        input x, n0, gamma, phi0, root0;
        real x, n0, gamma, phi0, root0, y, slope;
        begin
            y = x + n0 * phi0 + gamma * root0;
            if (y < 2.0 * pinch_floor) begin
                slope = exp((y - 2.0 * pinch_floor) / pinch_floor);
                y = pinch_floor * (1.0 + slope);
            end
            body_root = 2.0 * y / (sqrt(gamma * gamma + 4.0 * n0 * y) + gamma);
        end
    endfunction

    analog function real smooth_min;
        input vds, vsat, delta;
        real vds, vsat, delta, v1;
        begin
            if (delta == 0.0) begin
                if (vds <= vsat)
                    smooth_min = vds;
                else
                    smooth_min = vsat;
            end else begin
                // vsat - (v1 + root) / 2 as a quotient: exactly zero at VDS = 0 with its slope kept
                v1 = vsat - vds - delta;
                smooth_min = 2.0 * vsat * vds / (vsat + vds + delta + sqrt(v1 * v1 + 4.0 * delta * vsat));
            end
        end
    endfunction

    // Drain charge at velocity saturation, (2.56) without cancellation
    analog function real saturation_charge;
        input qf, zeta;
        real qf, zeta, e, radical;
        begin
            e = 2.0 * qf * zeta / ((1.0 + zeta) * (1.0 + zeta));
            radical = sqrt(1.0 + e);
            saturation_charge = qf * (zeta * (1.0 + radical) + e / (1.0 + radical))
                / ((1.0 + zeta) * (1.0 + radical));
        end
    endfunction

    // Charge of a diffusion junction at a forward bias, carried on along the tangent of
    // its capacitance past junction_knee of the potential, as acm.tcl does
    analog function real junction_charge;
        input forward, zero, grading, builtin;
        real forward, zero, grading, builtin, knee, slope, start;
        begin
            knee = junction_knee * builtin;
            if (forward < knee)
                junction_charge = zero * builtin / (1.0 - grading) * (1.0 - pow(1.0 - forward / builtin, 1.0 - grading));
            else begin
                slope = zero * pow(1.0 - junction_knee, -1.0 - grading);
                start = 1.0 - junction_knee * (1.0 + grading);
                junction_charge = zero * builtin / (1.0 - grading) * (1.0 - pow(1.0 - junction_knee, 1.0 - grading))
                    + slope * (start * (forward - knee) + 0.5 * grading / builtin * (forward * forward - knee * knee));
            end
        end
    endfunction

    real phit, specific, cox, overlap, root0, junction;
    real vg, vs, vd, vsum, vds, swap, flip;
    real w, vp1, q1, dibl, drive, vp, slope, u;
    real qf, qr, qe, qdsat, vsat, veff, excess, shrink;
    real qm, mobility, is, diff, current;
    real sf, sr, ss, shape, drain_shape, scale, bulk_term;
    real qi, qd, qg, qs;

    analog begin
        phit = boltzmann * $temperature / electron;
        specific = Ish / n * W / L * nf;
        cox = Coxp * W * L * nf;
        overlap = Cov * W * nf;
        junction = Cj * W * nf;
        root0 = sqrt(phi0);

        // refer to bulk and orient by charge
        vg = type * V(g, b);
        vs = type * V(s, b);
        vd = type * V(d, b);
        flip = 1.0;
        if (vd < vs) begin
            swap = vd;
            vd = vs;
            vs = swap;
            flip = -1.0;
        end
        vsum = vs + vd;
        vds = vd - vs;

        // weight of weak inversion from a first evaluation without the offset
        w = 0.0;
        if (dVw != 0.0 || sigma_w != sigma) begin
            drive = vg - VT0 + sigma * vsum;
            if (gamma == 0.0)
                vp1 = drive / n;
            else begin
                u = body_root(drive, n, gamma, phi0, root0);
                vp1 = u * u - phi0;
            end
            q1 = charge((vp1 - vs) / phit);
            w = qc / (q1 + qc);
        end

        // pinch-off voltage with DIBL by level and the weak-inversion offset
        dibl = sigma + (sigma_w - sigma) * w;
        drive = vg - VT0 + dVw * w + dibl * vsum;
        if (gamma == 0.0) begin
            vp = drive / n;
            slope = n;
            u = 0.0;
        end else begin
            u = body_root(drive, n, gamma, phi0, root0);
            vp = u * u - phi0;
            slope = n + 0.5 * gamma / u;
        end

        // levels at both channel ends
        qf = charge((vp - vs) / phit);
        qr = charge((vp - vd) / phit);

        // drain level under velocity saturation
        qe = qr;
        if (zeta > 0.0) begin
            qdsat = saturation_charge(qf, zeta);
            if (delta == 0.0) begin
                if (qr < qdsat)
                    qe = qdsat;
            end else begin
                vsat = phit * (qf - qdsat + ln(qf / qdsat));
                veff = smooth_min(vds, vsat, delta);
                qe = charge((vp - vs - veff) / phit);
            end
        end

        // channel-length modulation past the (2.29) saturation voltage
        shrink = 0.0;
        if (lambda != 0.0) begin
            veff = smooth_min(vds, phit * (qf + ln(100.0)), delta);
            excess = vds - veff;
            if (excess > 0.0)
                shrink = lambda * ln(1.0 + excess / Vclm);
        end

        // mobility degradation by the mean level
        qm = 0.5 * (qf + qe);
        mobility = 1.0 + theta * qm + theta2 * qm * qm;

        // drain current, (2.13) with (2.54)
        is = specific * slope / (1.0 - shrink) / mobility;
        diff = qf - qe;
        current = is * diff * (qf + qe + 2.0) / (1.0 + zeta * diff);

        // charges of Table 2.1 from the unclamped levels
        sf = 1.0 + qf;
        sr = 1.0 + qr;
        ss = sf + sr;
        shape = 2.0 / 3.0 * (sf * sf + sf * sr + sr * sr) / ss - 1.0;
        drain_shape = (8.0 * sf * sf * sf + 16.0 * sf * sf * sr - 15.0 * sf * sf
            + 24.0 * sf * sr * sr - 30.0 * sf * sr + 12.0 * sr * sr * sr - 15.0 * sr * sr)
            / (30.0 * ss * ss);
        scale = cox * phit;
        bulk_term = (n - 1.0) * vp;
        if (gamma > 0.0)
            bulk_term = bulk_term + gamma * (u - root0);
        qi = -slope * scale * shape;
        qd = -slope * scale * drain_shape;
        qg = scale * shape + cox * bulk_term;
        qs = qi - qd;
        if (flip < 0.0) begin
            swap = qd;
            qd = qs;
            qs = swap;
        end

        // return to the card orientation and polarity
        I(d, s) <+ type * flip * current;
        I(d, b) <+ ddt(type * qd);
        I(g, b) <+ ddt(type * qg);
        I(s, b) <+ ddt(type * qs);
        I(g, s) <+ ddt(overlap * V(g, s));
        I(g, d) <+ ddt(overlap * V(g, d));

        // drain and source junctions
        I(b, d) <+ type * ddt(junction_charge(type * V(b, d), junction, mj, pbj));
        I(b, s) <+ type * ddt(junction_charge(type * V(b, s), junction, mj, pbj));
    end
endmodule
