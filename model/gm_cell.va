`include "constants.vams"
`include "disciplines.vams"

module gm_cell(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical lagged, inp_gate, inn_gate;

    parameter real gm = 320e-6;          // differential transconductance, A/V
    parameter real g3 = 0;               // cubic term, A/V^3
    parameter real go = 1e-6;            // output conductance of each side, differential drive
    parameter real gcm = 100e-6;         // common-mode output conductance of each side
    parameter real vcm = 0.6;            // output common mode that the CMFB holds
    parameter real cin = 0 from [0:inf); // each input to ground
    parameter real rin = 1 from [1:inf); // in series with cin
    parameter real cout = 0 from [0:inf);// each output to ground
    parameter real tau = 0;              // excess phase: a pole at 1/(2 pi tau), or a zero if negative

    real vd, vlag, vlin, id, voc, tau_pole, tau_zero;

    analog begin
        // EXCESS PHASE
        // The input is seen through one pole (tau > 0) or one zero (tau < 0), so the
        // phase of gm is -atan(w tau) or +atan(w |tau|). The internal node is in volts.
        tau_pole = max(tau, 0);
        tau_zero = max(-tau, 0);
        vd = V(inp, inn);
        I(lagged) <+ V(lagged) + tau_pole * ddt(V(lagged)) - vd - tau_zero * ddt(vd);
        vlag = V(lagged);

        // TRANSCONDUCTANCE
        // A compressive cubic term is carried by a tanh with the same gm and cubic term,
        // vlin^2 = -gm / (3 g3), so that a large input saturates instead of turning gm over.
        if (g3 < 0) begin
            vlin = sqrt(-gm / (3 * g3));
            id = gm * vlin * tanh(vlag / vlin);
        end else
            id = gm * vlag + g3 * vlag * vlag * vlag;

        // OUTPUTS
        // id flows into outp and out of outn; each side loads its own output by go
        // against the output common mode, which gcm holds at vcm.
        voc = (V(outp) + V(outn)) / 2;
        I(outp) <+ -id / 2 + go * (V(outp) - voc) + gcm * (voc - vcm);
        I(outn) <+ id / 2 + go * (V(outn) - voc) + gcm * (voc - vcm);

        // PORT CAPACITANCE
        I(inp, inp_gate) <+ V(inp, inp_gate) / rin;
        I(inn, inn_gate) <+ V(inn, inn_gate) / rin;
        I(inp_gate) <+ cin * ddt(V(inp_gate));
        I(inn_gate) <+ cin * ddt(V(inn_gate));
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule
