// ----------------------------------------------------------------------------
// vco_count.va: oscillator count against the wrapped sum of moduli
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module vco_count(x, vtune, gerr, b0, b1, b2, b3, temp, s);
    inout x, vtune, gerr, b0, b1, b2, b3, temp, s;
    electrical x, vtune, gerr, b0, b1, b2, b3, temp, s;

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

    // Step margin beyond a crossing, and the span that s wraps at
    parameter real past  = 0.2e-12;
    parameter real span  = 64.0;

    real tune, dv, dt, code, inverse, freq, wrapped, bound;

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

        // x counts VCO cycles less s, the sum of the moduli issued modulo
        // span. The cycle count x + s is the integrated state, so a step of s
        // takes exactly its size off x wherever the time points fall, and a
        // wrap of s adds span to x. Scaled by 1 nF so that currents stay near
        // 1 A.
        I(x) <+ 1e-9 * (ddt(V(x) + V(s)) - freq);

        // The step that follows must land just past the crossing of zero of x
        // wrapped into half a span either side, since the divider edge is
        // taken at the first time point beyond it.
        wrapped = V(x) - span * floor((V(x) + span / 2) / span);
        bound = 1;
        if (wrapped < 0)
            bound = -wrapped / freq + past;
        $bound_step(bound);
    end
endmodule
