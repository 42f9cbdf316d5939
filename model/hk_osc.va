`include "constants.vams"
`include "disciplines.vams"

module hk_osc(ckp, ckn, fo, c, bnd, bias, fm, tk);
    inout ckp, ckn, fo;
    input c, bnd, bias, fm, tk;
    electrical ckp, ckn, fo, c, bnd, bias, fm, tk;
    electrical x, y;

    parameter real vdd = 1.8;
    // L(C): ln f of the lock band at seven points of C; dT: the refits at -40 and 125 C on the same
    // points; boff: ln f(band, D = 512) less the lock band's
    parameter real c1 = 0.2, c2 = 0.3, c3 = 0.4, c4 = 0.5, c5 = 0.6, c6 = 0.7, c7 = 0.8;
    parameter real l1 = 20.0, l2 = 20.0, l3 = 20.0, l4 = 20.0, l5 = 20.0, l6 = 20.0, l7 = 20.0;
    parameter real dl1 = 0, dl2 = 0, dl3 = 0, dl4 = 0, dl5 = 0, dl6 = 0, dl7 = 0;
    parameter real dh1 = 0, dh2 = 0, dh3 = 0, dh4 = 0, dh5 = 0, dh6 = 0, dh7 = 0;
    parameter real t0 = 27, tlo = -40, thi = 125;
    parameter real b0 = 0, b1 = 0, b2 = 0, b3 = 0, b4 = 0, b5 = 0, b6 = 0, b7 = 0;
    parameter real b8 = 0, b9 = 0, b10 = 0, b11 = 0, b12 = 0, b13 = 0, b14 = 0, b15 = 0;
    parameter real alpha = 0.5;
    // amplitude control, edge steepness (ckp swings within 1 % of a period)
    parameter real mu = 0.2, kc = 300;
    parameter real cs = 1e-12;
    // steps a cycle away from the edges
    parameter real nstep = 40;

    real cc, s, lf, dlo, dhi, bo, nb, f, w, r2, tt, th;

    analog function real pwl7;
        input xx, x1, x2, x3, x4, x5, x6, x7, y1, y2, y3, y4, y5, y6, y7;
        real xx, x1, x2, x3, x4, x5, x6, x7, y1, y2, y3, y4, y5, y6, y7;
        begin
            if (xx < x2)      pwl7 = y1 + (y2 - y1) * (xx - x1) / (x2 - x1);
            else if (xx < x3) pwl7 = y2 + (y3 - y2) * (xx - x2) / (x3 - x2);
            else if (xx < x4) pwl7 = y3 + (y4 - y3) * (xx - x3) / (x4 - x3);
            else if (xx < x5) pwl7 = y4 + (y5 - y4) * (xx - x4) / (x5 - x4);
            else if (xx < x6) pwl7 = y5 + (y6 - y5) * (xx - x5) / (x6 - x5);
            else              pwl7 = y6 + (y7 - y6) * (xx - x6) / (x7 - x6);
        end
    endfunction

    analog begin
        // ln f = L(C) + boff(band) + dT(C, T) + alpha ln(bias), f = exp(ln f) (1 + fm)
        cc = V(c);
        lf = pwl7(cc, c1, c2, c3, c4, c5, c6, c7, l1, l2, l3, l4, l5, l6, l7);
        tt = V(tk);
        dlo = pwl7(cc, c1, c2, c3, c4, c5, c6, c7, dl1, dl2, dl3, dl4, dl5, dl6, dl7);
        dhi = pwl7(cc, c1, c2, c3, c4, c5, c6, c7, dh1, dh2, dh3, dh4, dh5, dh6, dh7);
        if (tt < t0 && t0 > tlo)      lf = lf + dlo * (tt - t0) / (tlo - t0);
        else if (tt > t0 && thi > t0) lf = lf + dhi * (tt - t0) / (thi - t0);
        nb = V(bnd);
        if (nb < 0.5)       bo = b0;
        else if (nb < 1.5)  bo = b1;
        else if (nb < 2.5)  bo = b2;
        else if (nb < 3.5)  bo = b3;
        else if (nb < 4.5)  bo = b4;
        else if (nb < 5.5)  bo = b5;
        else if (nb < 6.5)  bo = b6;
        else if (nb < 7.5)  bo = b7;
        else if (nb < 8.5)  bo = b8;
        else if (nb < 9.5)  bo = b9;
        else if (nb < 10.5) bo = b10;
        else if (nb < 11.5) bo = b11;
        else if (nb < 12.5) bo = b12;
        else if (nb < 13.5) bo = b13;
        else if (nb < 14.5) bo = b14;
        else                bo = b15;
        s = max(V(bias), 0.01);
        f = exp(lf + bo + alpha * ln(s)) * (1 + V(fm));
        w = 2 * `M_PI * f;
        r2 = V(x) * V(x) + V(y) * V(y);
        // dx/dt = w (-y + mu (1 - r2) x), dy/dt = w (x + mu (1 - r2) y); a start that decays in
        // 0.1 ns leaves the rest point
        I(x) <+ cs * ddt(V(x)) - cs * w * (-V(y) + mu * (1 - r2) * V(x)) - cs * 1e9 * 0.05 * exp(-$abstime / 1e-10);
        I(y) <+ cs * ddt(V(y)) - cs * w * (V(x) + mu * (1 - r2) * V(y));
        V(ckp) <+ vdd * (0.5 + 0.5 * tanh(kc * V(x)));
        V(ckn) <+ vdd * (0.5 - 0.5 * tanh(kc * V(x)));
        // fo: f in GHz
        V(fo) <+ f * 1e-9;
        // the divider's bridge reads ckp only at time points: each step at most half the time to
        // the next rising edge (x = 0, y < 0), down to 0.25 ps, so every rising edge falls on a point
        // within 0.25 ps; the divider counts rising edges only
        th = -`M_PI / 2 - atan2(V(y), V(x));
        th = th - 2 * `M_PI * floor(th / (2 * `M_PI));
        $bound_step(max(0.25e-12, min(1 / (nstep * f), 0.5 * th / w)));
    end
endmodule
