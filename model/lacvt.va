// lacvt behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lacvt(vdd, vss, out);
    inout vdd, vss, out;
    electrical vdd, vss, out;
    electrical mirror;

    // Defaults are the model bench's fit at tt (extracted leaves), in SI units

    // VT0 of the gm/ID reference device at tnom, and its temperature law
    parameter real vt0_nom = 0.212951 from (0:inf);
    parameter real kt = -610.53e-6;
    parameter real kt2 = -0.8526e-6;
    parameter real tnom = 27.0;

    // Circuit terms at 27 C: relative error, supply slope and offset
    parameter real e = 10.13e-3 from (-1:inf);
    parameter real s = 50.5e-6;
    parameter real vos = 0.1914e-3;
    parameter real vdd_nom = 1.2 from (0:inf);

    // Follower output stage: pair transconductance, tail current, mirror pole and the cap on out
    parameter real gm = 4.175e-6 from (0:inf);
    parameter real itail = 0.2758e-6 from (0:inf);
    parameter real tau = 154.7e-9 from (0:inf);
    parameter real cout = 0.2443e-12 from [0:inf);

    // Supply current, and the start edge with the leakage below it
    parameter real idd = 1.637e-6 from [0:inf);
    parameter real vstart = 0.8809 from (0:inf);
    parameter real vedge = 10e-3 from (0:inf);
    parameter real ileak = 0.637e-9 from [0:inf);

    real dt, vt0, on, target, steer, share, drive, source, sink;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        vt0 = vt0_nom + kt * dt + kt2 * dt * dt;

        // on is 0.99 at vstart and falls to zero below it
        on = 0.5 * (1.0 + tanh((V(vdd, vss) - vstart) / vedge + atanh(0.98)));
        target = on * (vt0 * (1.0 + e) + s * (V(vdd, vss) - vdd_nom) + vos);

        // Pair steering; the output device's half reaches out at once, the other half through the mirror
        steer = tanh(gm * (target - V(out, vss)) / itail);

        // Mirror gate in units of n UT, so a starved mirror takes time to turn on again
        share = 0.5 * limexp(V(mirror, vss));
        I(mirror, vss) <+ share - 0.5 * (1.0 - steer);
        I(mirror, vss) <+ ddt(0.5 * tau * V(mirror, vss));
        drive = itail * (0.5 * (1.0 + steer) - share);

        // Source into out from the tail, sink through the mirror, so vdd draws the supply current alone
        source = max(drive, 0.0);
        sink = max(-drive, 0.0);
        I(vdd, out) <+ source;
        I(out, vss) <+ sink;
        I(vdd, vss) <+ idd * on + ileak * (1.0 - on) - source;
        I(out, vss) <+ ddt(cout * V(out, vss));
    end
endmodule
