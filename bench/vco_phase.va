// ----------------------------------------------------------------------------
// vco_phase.va: phase-domain oscillator and divider count
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module vco_phase(x, vtune, b0, b1, b2, b3, temp, n, g);
    inout x, vtune, b0, b1, b2, b3, temp, n, g;
    electrical x, vtune, b0, b1, b2, b3, temp, n, g;

    // Fit of 1/f^2 in ns^2 (tank L times C)
    parameter real a0    = 0.0625;
    parameter real bit0  = 0.0;
    parameter real bit1  = 0.0;
    parameter real bit2  = 0.0;
    parameter real bit3  = 0.0;
    parameter real bank2 = 0.0;
    parameter real cv1   = 0.0;
    parameter real cv2   = 0.0;
    parameter real cvb   = 0.0;
    parameter real ct1   = 0.0;
    parameter real ct2   = 0.0;
    parameter real ctv   = 0.0;
    parameter real ctb   = 0.0;
    parameter real vref  = 0.6;
    parameter real tref  = 27.0;
    parameter real level = 0.6;

    // Injection pulse: a triangle of g with this rise and fall, and the
    // step margin past a crossing
    parameter real width = 20e-12;
    parameter real past  = 0.2e-12;
    parameter real corner = 1e-17;

    real dv, dt, code, inverse, freq, remaining, bound;

    analog begin
        dv = V(vtune) - vref;
        dt = V(temp) - tref;
        code = 0;
        inverse = a0;
        if (V(b0) > level) begin inverse = inverse + bit0; code = code + 1; end
        if (V(b1) > level) begin inverse = inverse + bit1; code = code + 2; end
        if (V(b2) > level) begin inverse = inverse + bit2; code = code + 4; end
        if (V(b3) > level) begin inverse = inverse + bit3; code = code + 8; end

        // The bank's steps shrink, and the varactor's swing and the drift
        // with temperature change, from code 0 to 15.
        inverse = inverse + bank2 * code * code + (cv1 + cvb * code) * dv + cv2 * dv * dv
                  + (ct1 + ctb * code) * dt + ct2 * dt * dt + ctv * dt * dv;
        if (inverse < 1e-3) inverse = 1e-3;
        freq = 1e9 / sqrt(inverse);

        // x counts VCO cycles less the moduli issued; each g pulse takes
        // one modulus off. Scaled by 1 nF so that currents stay near 1 A.
        I(x) <+ 1e-9 * (ddt(V(x)) - freq + V(n) * V(g) / width);

        // The step that follows must land just past the crossing of zero,
        // since the divider edge is taken at the first time point beyond it.
        bound = 1;
        remaining = -V(x) / freq;
        if (remaining > 0)
            bound = remaining + past;

        // The pulse area is exact only if time points fall on the corners
        // of its ramps, which the digital bridge does not place.
        if (V(g) > 0)
            bound = min(bound, max(min(V(g), 1 - V(g)), 0.01) * width + corner);
        $bound_step(bound);
    end
endmodule
