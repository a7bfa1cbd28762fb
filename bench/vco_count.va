// ----------------------------------------------------------------------------
// vco_count.va: oscillator count with a flat-cornered modulus pulse
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module vco_count(x, vtune, gerr, b0, b1, b2, b3, temp, n, g1, g2);
    inout x, vtune, gerr, b0, b1, b2, b3, temp, n, g1, g2;
    electrical x, vtune, gerr, b0, b1, b2, b3, temp, n, g1, g2;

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
    parameter real level = 0.5;

    // Tuning span of the fit, which bounds the push of a gate error
    parameter real vlow  = -10.0;
    parameter real vhigh = 10.0;

    // Modulus pulse: g = g1 - g2 has ramps of this length and the area of
    // the one-shot's width; past is the step margin beyond a crossing
    parameter real width  = 20e-12;
    parameter real ramp   = 1e-12;
    parameter real blind  = 5e-12;
    parameter real past   = 0.2e-12;
    parameter real corner = 1e-17;

    real tune, dv, dt, code, inverse, freq, g, bound;

    analog begin
        // The varactor sees its gate less vtune, so a gate error acts as a
        // vtune shift of the opposite sign. The fit is not trusted outside
        // its span, so the shift stops at the span's edge. vtune's own
        // excursions are not limited.
        tune = V(vtune) - V(gerr);
        if (V(gerr) < 0) tune = min(tune, max(V(vtune), vhigh));
        if (V(gerr) > 0) tune = max(tune, min(V(vtune), vlow));
        dv = tune - vref;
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

        // x counts VCO cycles less the moduli issued; each pulse takes one
        // modulus off. Scaled by 1 nF so that currents stay near 1 A.
        g = V(g1) - V(g2);
        I(x) <+ 1e-9 * (ddt(V(x)) - freq + V(n) * g / width);

        // The step that follows must land just past the crossing of zero,
        // since the divider edge is taken at the first time point beyond it.
        bound = 1;
        if (V(x) < 0)
            bound = -V(x) / freq + past;

        // Trapezoidal integration of g is exact only with a time point on
        // each corner of g, and the bridges place none there. g1 (0 to 2)
        // and g2 (0 to 1) start together with equal slopes, so g stays flat
        // across both of its own bridge events and bends only at ramp ends,
        // which the pair of levels locates. Until a ramp is seen (past the
        // crossing's own time point, or on the flat top) the step stays under
        // blind; ngspice rejects a step longer than the bound at its end.
        // Another event's breakpoint inside a ramp of g still makes one
        // backward-Euler step there, so the ramps are kept short.
        if (V(x) >= 2 * past * freq || V(g1) > 0 || V(g2) > 0) begin
            if (V(g2) > 0 && V(g2) < 1 && g < 0.5)
                bound = min(bound, (1 - V(g2)) * ramp + corner);
            else if (V(g2) >= 1 && V(g1) > 1 && V(g1) < 2)
                bound = min(bound, (2 - V(g1)) * ramp + corner);
            else if (V(g2) > 0 && V(g2) < 1 && g >= 0.5)
                bound = min(bound, V(g2) * ramp + corner);
            else if (V(g2) <= 0 && V(g1) > 0 && V(g1) <= 1)
                bound = min(bound, V(g1) * ramp + corner);
            else
                bound = min(bound, blind);
        end
        $bound_step(bound);
    end
endmodule
