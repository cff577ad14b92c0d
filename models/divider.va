`include "constants.vams"
`include "disciplines.vams"

module divider_model(phase, out, vdd, vss);
    inout phase, out, vdd, vss;
    electrical phase, out, vdd, vss;

    parameter real ftarget = 6.4e9 from (0:inf);     // frequency that phase is taken against, Hz
    parameter integer ratio = 32 from [1:inf);
    parameter real delay = 0;                        // theta_d, radians of the divided output
    parameter real sharpness = 30 from (0:inf);      // k of the tanh edge
    parameter real edgestep = 2e-12 from (0:inf);    // time step at an edge, s

    real theta, turn;

    analog begin
        theta = `M_TWO_PI * ftarget / ratio * $abstime + V(phase, vss) / ratio - delay;
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * sin(theta)));

        // STEP NEAR EDGES
        // The edges carry no breakpoint, so the step is bounded to half the time left to the next
        // edge and to edgestep at the edge itself. The driver then sees an edge as a source's would
        // give it, while the step between edges is left to the rest of the circuit. A falling edge
        // taken in one long step stopped a run with timestep too small in the driver.
        turn = theta - `M_PI * floor(theta / `M_PI + 0.5);
        $bound_step(max(edgestep, 0.5 * abs(turn) / (`M_TWO_PI * ftarget / ratio)));
    end
endmodule
