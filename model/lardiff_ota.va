// ======================================================================
// lardiff_ota.va  Behavioural model of the lardiff core
// ======================================================================

`include "constants.vams"
`include "disciplines.vams"

module lardiff_ota(sump, sumn, outp, outn, vcm);
    inout sump, sumn, outp, outn, vcm;
    electrical sump, sumn, outp, outn, vcm;

    // x1 and x2 carry Vod behind the first and second pole, cmi and err
    // Voc - VCM behind the common-mode integrator and its pole, mil the
    // Miller capacitors' current
    electrical x1, x2, cmi, err, mil;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------
    // differential path
    parameter real a0   = 1e4  from (0:inf);   // DC gain, V/V
    parameter real fp1  = 1e3  from (0:inf);   // dominant pole, Hz
    parameter real fp2  = 1e8  from (0:inf);   // second pole, Hz
    parameter real tz   = 0.0;                 // 1/(2 pi fz) of the nulling zero, s
    parameter real vs   = 1e3  from (0:inf);   // input pair's tanh range, V
    parameter real cmil = 0.0  from [0:inf);   // Miller capacitance a side, F
    parameter real a1   = 1e3  from (0:inf);   // first stage's DC gain, V/V
    parameter real cin  = 0.0  from [0:inf);   // summing-node capacitance, F
    parameter real cr   = 0.0;                 // output to summing node, F
    parameter real rout = 10.0 from (0:inf);   // output resistance a side, ohm
    parameter real cout = 0.0  from [0:inf);   // output capacitance a side, differential, F

    // second stage's input error against its current i and output v, V
    parameter real r30  = 0.0;                 // i^3, V/A^3
    parameter real r21  = 0.0;                 // i^2 v, V/(A^2 V)
    parameter real r12  = 0.0;                 // i v^2, V/(A V^2)
    parameter real r03  = 0.0;                 // v^3, V/V^3

    // output common-mode loop
    parameter real fcm  = 1e6  from (0:inf);   // integrator's unity-gain frequency, Hz
    parameter real fpcm = 1e15 from (0:inf);   // loop's second pole, Hz
    parameter real gcm  = 1e-5 from (0:inf);   // DDA transconductance, A/V
    parameter real a2   = 0.0;                 // 1/V^2
    parameter real a4   = 0.0;                 // 1/V^4
    parameter real a6   = 0.0;                 // 1/V^6
    parameter real b2   = 0.0;                 // A/V^2
    parameter real b4   = 0.0;                 // A/V^4
    parameter real b6   = 0.0;                 // A/V^6
    parameter real q2   = 0.0;                 // C/V^2, charge on the DDA's moving nodes
    parameter real q4   = 0.0;                 // C/V^4

    real vid, vod, verr, icms, iod, vout, e2;

    analog begin
        vid  = V(sump, sumn);
        vod  = V(x2);
        verr = V(err);

        // summing-node capacitance and reverse coupling from the outputs
        I(sump) <+ cin * ddt(V(sump)) + cr * ddt(V(outp, outn)) / 2.0;
        I(sumn) <+ cin * ddt(V(sumn)) - cr * ddt(V(outp, outn)) / 2.0;

        // Second stage. Its input error e2 is a cubic of the current that it
        // delivers into the load and the Miller capacitors, and of the
        // output swing, which moves its devices' drains.
        vout = V(outp, outn);
        I(mil) <+ V(mil) - cmil * ddt(vout);
        iod = (vod - vout) / rout + V(mil);
        e2  = iod * iod * (r30 * iod + r21 * vout) + vout * vout * (r12 * iod + r03 * vout);

        // Gain and dominant pole. The input pair's tanh acts on the OTA's own
        // input, so its distortion grows with the tone's frequency as the
        // loop gain falls. e2 reaches the output unscaled above the dominant
        // pole, and through the first stage's output conductance, as e2/a1
        // at the input, at every frequency.
        I(x1) <+ V(x1) + ddt(V(x1)) / (`M_TWO_PI * fp1) - a0 * (vs * tanh(vid / vs) - e2 / a1);

        // second pole and the nulling resistor's zero
        I(x2) <+ V(x2) + ddt(V(x2)) / (`M_TWO_PI * fp2) - V(x1) - tz * ddt(V(x1));

        // DDA control current, with the charge of its moving wells and gates
        icms = gcm * verr * (1.0 - a2 * pow(vod, 2) - a4 * pow(vod, 4) - a6 * pow(vod, 6))
               + b2 * pow(vod, 2) + b4 * pow(vod, 4) + b6 * pow(vod, 6)
               + ddt(q2 * pow(vod, 2) + q4 * pow(vod, 4));

        // output common-mode loop, an integrator on the control current and a pole
        I(cmi) <+ ddt(V(cmi)) / (`M_TWO_PI * fcm) + icms / gcm;
        I(err) <+ V(err) + ddt(V(err)) / (`M_TWO_PI * fpcm) - V(cmi);

        // outputs
        I(outp) <+ (V(outp) - V(vcm) - verr - (vod - e2) / 2.0) / rout;
        I(outn) <+ (V(outn) - V(vcm) - verr + (vod - e2) / 2.0) / rout;
        I(outp, outn) <+ cout / 2.0 * ddt(V(outp, outn));
    end
endmodule
