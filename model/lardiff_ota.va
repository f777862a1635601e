// ======================================================================
// lardiff_ota.va  Behavioural model of the lardiff core
// ======================================================================

`include "constants.vams"
`include "disciplines.vams"

module lardiff_ota(sump, sumn, outp, outn, vcm);
    inout sump, sumn, outp, outn, vcm;
    electrical sump, sumn, outp, outn, vcm;

    // x1 and x2 carry Vod behind the first and second pole, err is Voc - VCM
    electrical x1, x2, err;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------
    // differential path
    parameter real a0   = 1e4  from (0:inf);   // DC gain, V/V
    parameter real fp1  = 1e3  from (0:inf);   // dominant pole, Hz
    parameter real fp2  = 1e8  from (0:inf);   // second pole, Hz
    parameter real tz   = 0.0;                 // 1/(2 pi fz) of the nulling zero, s
    parameter real c3   = 0.0;                 // input-referred cubic, V/V^3
    parameter real cin  = 0.0  from [0:inf);   // summing-node capacitance, F
    parameter real cr   = 0.0;                 // output to summing node, F
    parameter real rout = 10.0 from (0:inf);   // output resistance a side, ohm
    parameter real cout = 0.0  from [0:inf);   // output capacitance a side, differential, F

    // output common-mode loop
    parameter real fcm  = 1e6  from (0:inf);   // loop unity-gain frequency, Hz
    parameter real gcm  = 1e-5 from (0:inf);   // DDA transconductance, A/V
    parameter real a2   = 0.0;                 // 1/V^2
    parameter real a4   = 0.0;                 // 1/V^4
    parameter real a6   = 0.0;                 // 1/V^6
    parameter real b2   = 0.0;                 // A/V^2
    parameter real b4   = 0.0;                 // A/V^4
    parameter real b6   = 0.0;                 // A/V^6

    real vid, vod, verr, icms;

    analog begin
        vid  = V(sump, sumn);
        vod  = V(x2);
        verr = V(err);

        // summing-node capacitance and reverse coupling from the outputs
        I(sump) <+ cin * ddt(V(sump)) + cr * ddt(V(outp, outn)) / 2.0;
        I(sumn) <+ cin * ddt(V(sumn)) - cr * ddt(V(outp, outn)) / 2.0;

        // Gain and dominant pole. The static cubic is referred to the input
        // and taken as independent of frequency, which reproduced the
        // transistors' HD3 at 100 kHz in fast mode, where placing it behind
        // the dominant pole overstated it by 38 dB.
        I(x1) <+ V(x1) + ddt(V(x1)) / (`M_TWO_PI * fp1) - a0 * (vid - c3 * vod * vod * vod);

        // second pole and the nulling resistor's zero
        I(x2) <+ V(x2) + ddt(V(x2)) / (`M_TWO_PI * fp2) - V(x1) - tz * ddt(V(x1));

        // DDA control current
        icms = gcm * verr * (1.0 - a2 * pow(vod, 2) - a4 * pow(vod, 4) - a6 * pow(vod, 6))
               + b2 * pow(vod, 2) + b4 * pow(vod, 4) + b6 * pow(vod, 6);

        // output common-mode loop, an integrator on the control current
        I(err) <+ ddt(V(err)) / (`M_TWO_PI * fcm) + icms / gcm;

        // outputs
        I(outp) <+ (V(outp) - V(vcm) - verr - vod / 2.0) / rout;
        I(outn) <+ (V(outn) - V(vcm) - verr + vod / 2.0) / rout;
        I(outp, outn) <+ cout / 2.0 * ddt(V(outp, outn));
    end
endmodule
