// ----------------------------------------------------------------------------
// step_bound.va: time step held fine from a given time
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module step_bound(a);
    inout a;
    electrical a;

    parameter real tfine = 1e-9;
    parameter real fine  = 1e-12;

    analog begin
        I(a) <+ 1e-15 * V(a);

        // Steps before tfine end on it, and every step after it is fine
        $bound_step(max(tfine - $abstime, fine));
    end
endmodule
