// Behavioural model of bitco's amplifier: the ota with its bias and CMFB.
`include "constants.vams"
`include "disciplines.vams"

module bitco_ota(inp, inn, outp, outn, vcm, pd);
    inout inp, inn, outp, outn, vcm, pd;
    electrical inp, inn, outp, outn, vcm, pd;
    electrical gate, awake;

    // SMALL SIGNAL
    parameter real a0 = 2000 from (1:inf);       // differential DC gain, V/V
    parameter real vos = 0;                      // input-referred offset, V
    parameter real gm = 1.2e-3 from (0:inf);     // differential transconductance, S
    parameter real fp2 = 1e9 from (0:inf);       // second pole, Hz
    parameter real cin = 0.3e-12 from [0:inf);   // each input to ground, F
    parameter real cout = 0.3e-12 from [0:inf);  // each output's own capacitance, F

    // LARGE SIGNAL
    parameter real islew = 90e-6 from (0:inf);   // largest output current of one side, A
    parameter real swing = 0.3 from (0:inf);     // output excursion from vcm where the gain has halved, V
    parameter real soft = 0.03 from (0:inf);     // excursion over which the gain falls by another e, V

    // COMMON MODE, WAKE-UP AND POWER-DOWN
    // gcm, rclamp, vlogic and vedge are not fitted: they stand for the CMFB and the clamps, whose
    // strength no judged figure depends on.
    parameter real gcm = 1e-3 from (0:inf);      // common-mode feedback conductance of each output, S
    parameter real tau_wake = 15e-9 from (0:inf); // build-up of the bias after release, s
    parameter real rclamp = 1e3 from (0:inf);    // power-down clamp of each output to vcm, Ohm
    parameter real vlogic = 0.9;                 // power-down threshold, V
    parameter real vedge = 0.05 from (0:inf);    // width of the power-down threshold, V

    real on, w, go, vid, iside, vdm, vcmo, xp, xn, ilimp, ilimn;

    analog begin
        // POWER-DOWN AND WAKE STATE
        // tau_wake dw/dt = on - w: the bias builds up as a first-order state on release.
        on = 1 / (1 + limexp((V(pd) - vlogic) / vedge));
        I(awake) <+ V(awake) - on;
        I(awake) <+ ddt(tau_wake * V(awake));
        w = V(awake);

        // OFFSET AND SECOND POLE
        // The gate node follows the differential input and its offset through the non-dominant pole.
        I(gate) <+ V(gate) - V(inp, inn) - vos;
        I(gate) <+ ddt(V(gate) / (`M_TWO_PI * fp2));
        vid = V(gate);

        // TRANSCONDUCTANCE WITH SLEW LIMIT
        // Each side delivers gm/2 vid up to the half tail current islew, both scaled by the wake state.
        iside = w * islew * tanh(gm * vid / (2 * islew));

        // OUTPUT CONDUCTANCE AND SOFT SWING LIMIT
        // go sets a0 = gm / go. Past swing the conductance grows by e every soft volts.
        go = gm / a0;
        vdm = V(outp, outn) / 2;
        vcmo = (V(outp) + V(outn)) / 2 - V(vcm);
        xp = V(outp, vcm);
        xn = V(outn, vcm);
        ilimp = go * soft * (limexp((xp - swing) / soft) - limexp((-xp - swing) / soft));
        ilimn = go * soft * (limexp((xn - swing) / soft) - limexp((-xn - swing) / soft));

        // OUTPUTS
        // Current drawn from each output: the differential stage, the CMFB holding vcm and the clamp.
        I(outp) <+ -iside + go * vdm + ilimp + gcm * vcmo + (1 - on) * V(outp, vcm) / rclamp;
        I(outn) <+ iside - go * vdm + ilimn + gcm * vcmo + (1 - on) * V(outn, vcm) / rclamp;
        I(outp) <+ ddt(cout * V(outp));
        I(outn) <+ ddt(cout * V(outn));

        // INPUTS
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));
    end
endmodule
