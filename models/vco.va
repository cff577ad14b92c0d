`include "constants.vams"
`include "disciplines.vams"

module vco_model(vctrl, outp, outn, phase, vss);
    inout vctrl, outp, outn, phase, vss;
    electrical vctrl, outp, outn, phase, vss;

    parameter real ftarget = 6.4e9 from (0:inf);     // frequency that phase is taken against, Hz
    parameter real f0 = 6.1e9 from (0:inf);          // frequency at vctrl = 0, Hz
    parameter real ko = 500e6;                       // Hz/V
    parameter real amplitude = 1.0 from [0:inf);     // differential peak, V
    parameter real common = 0.7;                     // output common mode, V
    parameter real cvar = 0 from [0:inf);            // varactor load on vctrl, F
    parameter real rout = 10 from (0:inf);           // output resistance of each side, ohm

    // The phase node carries radians ahead of ftarget, scaled by a nominal capacitance so that its
    // current stays near the circuit's own. A leak of one second's time constant gives the node a
    // DC path and costs 16 Hz at 100 rad.
    localparam real scale = 1e-12;
    localparam real leak = 1.0;

    real drive, theta;

    analog begin
        // VARACTOR LOAD
        I(vctrl, vss) <+ ddt(cvar * V(vctrl, vss));

        // PHASE
        // The drive is off in the operating point, where the node would otherwise settle at drive
        // times the leak's time constant.
        drive = 0;
        if ($abstime > 0)
            drive = `M_TWO_PI * (f0 + ko * V(vctrl, vss) - ftarget);
        I(phase, vss) <+ scale * (ddt(V(phase, vss)) + V(phase, vss) / leak - drive);

        // OUTPUT
        theta = `M_TWO_PI * ftarget * $abstime + V(phase, vss);
        I(outp, vss) <+ (V(outp, vss) - common - 0.5 * amplitude * sin(theta)) / rout;
        I(outn, vss) <+ (V(outn, vss) - common + 0.5 * amplitude * sin(theta)) / rout;
    end
endmodule
