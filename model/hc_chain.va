`include "disciplines.vams"

module hc_chain(q, noise, vbl, vthl, vthh, aout, hitl, hith);
    inout q, noise, vbl, vthl, vthh, aout, hitl, hith;
    electrical q, noise, vbl, vthl, vthh, aout, hitl, hith;
    electrical step, pa, cr, rc1, rc2, hold, yl, yh;

    // charge input: q is the bench's step source in front of cinj, so a falling step is electrons
    parameter real cinj = 100e-15 from (0:inf);

    // preamplifier: step gain, rise and feedback decay, pole-zero network
    parameter real gpa = 1e13 from (0:inf);
    parameter real tau_rise = 10e-9 from (0:inf);
    parameter real tau_f = 1e-6 from (0:inf);
    parameter real tau_pz = 1e-6 from (0:inf);

    // CR differentiator: charge gain from the preamplifier output and decay
    parameter real kcr = 2.35 from (0:inf);
    parameter real tau_d = 135e-9 from (0:inf);

    // integrators: dc gain and time constant of each stage
    parameter real g1 = 1.66 from (0:inf);
    parameter real tau1 = 135e-9 from (0:inf);
    parameter real g2 = 1.46 from (0:inf);
    parameter real tau2 = 135e-9 from (0:inf);
    parameter real g3 = 3.6 from (0:inf);
    parameter real tau3 = 140e-9 from (0:inf);

    // baseline holder: integrating rate at AOUT per volt of error, and the error at which it clips
    parameter real hold_rate = 1.2e5 from (0:inf);
    parameter real hold_clip = 5e-3 from (0:inf);

    // comparators: rising and falling trip points against their threshold, delay
    parameter real low_rise = 4e-3;
    parameter real low_fall = -4e-3;
    parameter real high_rise = 4e-3;
    parameter real high_fall = -4e-3;
    parameter real cmp_tau = 10e-9 from (0:inf);
    parameter real cmp_width = 0.2e-3 from (0:inf);
    parameter real vhigh = 1.2;

    // noise: gain from the noise input into the CR stage
    parameter real knoise = 1;

    real charge, ylow, yhigh, tripl, triph;

    analog begin
        charge = -cinj * V(q);

        // preamplifier step with its feedback decay, then its rise
        I(step) <+ ddt(tau_f * V(step)) + V(step) - ddt(gpa * tau_f * charge);
        I(pa) <+ ddt(tau_rise * V(pa)) + V(pa) - V(step);

        // pole-zero network into the CR virtual ground, inverting
        I(cr) <+ ddt(tau_d * V(cr)) + V(cr) + kcr * tau_d * (ddt(V(pa)) + V(pa) / tau_pz) - knoise * V(noise);

        // three inverting integrators, the holder's correction at the last summing node
        I(rc1) <+ ddt(tau1 * V(rc1)) + V(rc1) + g1 * V(cr);
        I(rc2) <+ ddt(tau2 * V(rc2)) + V(rc2) + g2 * V(rc1);
        I(aout) <+ ddt(tau3 * V(aout)) + V(aout) + g3 * V(rc2) + V(hold);

        // slow holder loop, an integrator that clips at large error as its error amplifier does
        I(hold) <+ ddt(V(hold)) - hold_rate * hold_clip * tanh((V(aout) - V(vbl)) / hold_clip);

        // comparators with hysteresis, each a latch state from -1 (low) to +1 (high)
        ylow = V(yl);
        yhigh = V(yh);
        tripl = V(vthl) + 0.5 * (low_rise + low_fall) - 0.5 * (low_rise - low_fall) * ylow;
        triph = V(vthh) + 0.5 * (high_rise + high_fall) - 0.5 * (high_rise - high_fall) * yhigh;
        I(yl) <+ ddt(cmp_tau * V(yl)) + V(yl) - tanh((V(aout) - tripl) / cmp_width);
        I(yh) <+ ddt(cmp_tau * V(yh)) + V(yh) - tanh((V(aout) - triph) / cmp_width);
        I(hitl) <+ V(hitl) - 0.5 * vhigh * (1 + V(yl));
        I(hith) <+ V(hith) - 0.5 * vhigh * (1 + V(yh));
    end
endmodule
