// lacvt behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lacvt(vdd, vss, out);
    inout vdd, vss, out;
    electrical vdd, vss, out;
    electrical settled;

    // Defaults are the model bench's fit at tt (extracted leaves)

    // VT0 of the gm/ID reference device at tnom, and its temperature law
    parameter real vt0_nom = 0.212951 from (0:inf);
    parameter real kt = -610.5e-6;
    parameter real kt2 = -0.853e-6;
    parameter real tnom = 27.0;

    // Circuit terms at 27 C: relative error, supply slope and offset
    parameter real e = 9.95e-3 from (-1:inf);
    parameter real s = 53.4e-6;
    parameter real vos = 0.191e-3;
    parameter real vdd_nom = 1.2 from (0:inf);

    // Buffer loop unity crossing into 2 pF at tt is 274 kHz, so tau = 1/(2 pi 274 kHz)
    parameter real tau = 0.581e-6 from (0:inf);
    parameter real idd = 1.636e-6 from [0:inf);

    real dt, vt0, target;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        vt0 = vt0_nom + kt * dt + kt2 * dt * dt;
        target = vt0 * (1.0 + e) + s * (V(vdd, vss) - vdd_nom) + vos;

        // First-order lag on a unit conductance, so tau is the time constant
        I(settled, vss) <+ V(settled, vss) - target;
        I(settled, vss) <+ ddt(tau * V(settled, vss));

        V(out, vss) <+ V(settled, vss);
        I(vdd, vss) <+ idd;
    end
endmodule
