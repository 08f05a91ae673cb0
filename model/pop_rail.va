// =============================================================================
// pop_rail.va  behavioural model of the pop-rail macro
// =============================================================================
//
// The model testbench sets every fitted parameter from block simulations at
// the same corner. The defaults are the figures of its run at tt.

`include "constants.vams"
`include "disciplines.vams"

module pop_rail(vstore, vss, vload, pgood);
    inout vstore, vss, vload, pgood;
    electrical vstore, vss, vload, pgood;
    electrical state, plate;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    parameter real pav     = 100e-6  from [0:inf);   // W    available carrier power
    parameter real pfit    = 100e-6  from (0:inf);   // W    power of the rectifier runs, -10 dBm

    parameter real c0      = 39.13e-6;               // A    rectifier, runs into 0.6, 0.9 and 1.5 V
    parameter real c1      = -0.470e-6;              // A/V  rectifier, same runs
    parameter real c2      = -1.304e-6;              // A/V2 rectifier, same runs

    parameter real cap     = 202.3e-12 from (0:inf); // F    array, admittance at 1 MHz
    parameter real esr     = 3.476   from (0:inf);   // ohm  array, resistance at the bond-wire resonance

    parameter real ilim    = 1.840e-3 from (0:inf);  // A    limiter, ramp through its knee, 10 mV either side of 20 uA
    parameter real vknee   = 1.4362  from (0:inf);   // V    limiter, same ramp
    parameter real vwidth  = 1.954e-3 from (0:inf);  // V    limiter, same ramp

    parameter real vrise   = 1.0988  from (0:inf);   // V    detector, production trim at 27 C, threshold at the corner
    parameter real vfall   = 0.9711  from (0:vrise); // V    detector, 1 mV/us fall at the trimmed code
    parameter real tau     = 5.30e-6 from (0:inf);   // s    detector, delay of PGOOD on a 10 mV/us rise, over ln 2

    parameter real gon     = 42.08e-3 from (0:inf);  // S    switch, drop at about 200 uA from 1.20 V
    parameter real ibias   = 0.355e-6 from [0:inf);  // A    idle current at 1.20 V, carrier off, switch unloaded

    // Not fitted. vsmooth keeps the bias current at zero at 0 V, vsharp makes
    // the detector's decision much sharper than its hysteresis, ifloor keeps
    // the rectifier from sinking current above its open-circuit level and
    // goff keeps an open VLOAD defined while the switch is off.
    parameter real vsmooth = 0.05    from (0:inf);   // V
    parameter real vsharp  = 0.2e-3  from (0:inf);   // V
    parameter real ifloor  = 1e-9    from (0:inf);   // A
    parameter real goff    = 1e-12   from [0:inf);   // S

    real v, scale, x, fit, irect, ishunt, ibias_v, threshold, target, gate;

    analog begin
        v = V(vstore, vss);

        // Rectifier
        // A quadratic in VSTORE at the fitted power. Another power scales
        // voltage and current together by the carrier's amplitude, as for a
        // linear source, which holds only near the fitted power.
        scale = sqrt(pav / pfit);
        if (scale > 0) begin
            x = v / scale;
            fit = c0 + c1 * x + c2 * x * x;
            irect = scale * 0.5 * (fit + sqrt(fit * fit + ifloor * ifloor));
        end else
            irect = 0;
        I(vss, vstore) <+ irect;

        // Array
        I(vstore, plate) <+ V(vstore, plate) / esr;
        I(plate, vss)    <+ ddt(cap * V(plate, vss));

        // Limiter
        // The logistic ilim / (1 + exp(-(v - vknee) / vwidth)), written with
        // tanh, which does not overflow far below the knee.
        ishunt = ilim * 0.5 * (1 + tanh((v - vknee) / (2 * vwidth)));
        I(vstore, vss) <+ ishunt;

        // Bias
        ibias_v = ibias * tanh(max(v, 0) / vsmooth);
        I(vstore, vss) <+ ibias_v;

        // Detector
        // The state follows a smooth comparator with time constant tau, and
        // the state itself lowers the threshold from vrise to vfall. This
        // positive feedback is the hysteresis. The state node carries no unit
        // and is solved at 1 A/V.
        threshold = vrise - (vrise - vfall) * V(state, vss);
        target = 0.5 * (1 + tanh((v - threshold) / vsharp));
        I(state, vss) <+ V(state, vss) - target;
        I(state, vss) <+ ddt(tau * V(state, vss));
        V(pgood, vss) <+ V(state, vss) * v;

        // Switch
        // The gate turns the switch on as PGOOD passes half of VSTORE.
        gate = 0.5 * (1 + tanh((V(state, vss) - 0.5) / 0.05));
        I(vstore, vload) <+ (goff + gon * gate) * V(vstore, vload);
    end
endmodule
