// =============================================================================
// osc_phase.va       oscillator phase model with a tank-like output
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

module osc_phase(freq, phase, tp, tn);
    input freq;            // offset from fc, kf hertz a volt
    output phase;          // excess phase over fc*t, one volt a cycle
    inout tp, tn;          // vcm +- amp/2 sine, each through rout
    electrical freq, phase, tp, tn;

    parameter real fc     = 3.2e9   from (0:inf);
    parameter real kf     = 1e6     from (0:inf);
    parameter real amp    = 0.6     from [0:inf);
    parameter real vcm    = 1.2;
    parameter real rout   = 10      from (0:inf);
    parameter real cstate = 1e-12   from (0:inf);

    real cycles, wave;

    analog begin
        // d(phase)/dt = kf*V(freq), scaled by cstate into a node current
        // The node is a pure integrator without a DC level, so every deck must set
        // it with .ic (v(phase) = 0 unless a start phase is wanted).
        I(phase) <+ cstate * ddt(V(phase)) - cstate * kf * V(freq);

        // tank
        // fc*t is folded to one cycle to keep the sine's argument small. At a REF
        // edge of an exact 100 MHz grid the carrier's phase is the node's value, so
        // the time step needs to follow the carrier only where tp and tn are used.
        cycles = fc * $abstime;
        cycles = cycles - floor(cycles) + V(phase);
        wave = 0.5 * amp * sin(`M_TWO_PI * cycles);
        I(tp) <+ (V(tp) - (vcm + wave)) / rout;
        I(tn) <+ (V(tn) - (vcm - wave)) / rout;
    end
endmodule
