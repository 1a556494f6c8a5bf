`include "constants.vams"
`include "disciplines.vams"

// vin, vss supplies; vref the 0.6 V reference; vout the output pin; g the pass gate (for the gate
// filter and the window comparator); ve the amplifier's output; iad the bias line; fbx the
// divider's tap and fby the amplifier's input (tied together, or a loop-gain probe between them)
module ldo_loop(vin, vss, vref, vout, g, ve, iad, fbx, fby);
    inout vin, vss, vref, vout, g, ve, iad, fbx, fby;
    electrical vin, vss, vref, vout, g, ve, iad, fbx, fby;
    electrical nesr, nx1, nx2;

    // Defaults are placeholders of the right size: model/fit.py fits every parameter at the corner
    // but k, vg0, ut and vsd0; cout and esr are the bench's.

    // OUTPUT CAPACITOR AND ITS ESR
    parameter real cout = 1e-6 from (0:inf);
    parameter real esr = 0.01 from (0:inf);

    // PASS DEVICE Mp, ITS DIODE Md (1:K) AND THE TRANSCONDUCTOR Mn
    parameter real ut = 0.02585 from (0:inf);       // kT/q at the corner's temperature
    parameter real isp = 1e-3 from (0:inf);         // Mp: EKV specific current
    parameter real vtp = 0.7;                       // Mp: threshold, source to gate
    parameter real np = 1.3 from (0:inf);           // Mp: slope factor
    parameter real lam = 0.1 from [0:inf);          // Mp: output conductance over current, 1/V
    parameter real vsd0 = 0.5;                      // Mp: source-drain voltage of the fit
    parameter real k = 100 from (0:inf);            // mirror ratio Md to Mp
    parameter real cg0 = 3e-12 from (0:inf);        // gate capacitance with its loads at vg0,
    parameter real cg1 = 0;                         // its cubic's coefficients in the gate drive,
    parameter real cg2 = 0;                         // held at its end values beyond vglo, vghi
    parameter real cg3 = 0;
    parameter real vg0 = 0.7;
    parameter real vglo = 0.5;
    parameter real vghi = 1.0;
    parameter real isn = 1e-4 from (0:inf);         // Mn: EKV specific current, over K
    parameter real vtn = 0.6;                       // Mn: threshold
    parameter real nn = 1.3 from (0:inf);           // Mn: slope factor

    // AMPLIFIER AND ITS BIAS LINE
    parameter real ifl = 1e-8 from [0:inf);         // floor current into the line
    parameter real acp = 3e-7 from [0:inf);         // copy of Md into the line at 1 mA of Mp
    parameter real bcp = 1.0 from (0:inf);          // its power of the pass current
    parameter real isb = 1e-6 from (0:inf);         // the line's diode: EKV specific current
    parameter real vtb = 0.6;                       // its threshold
    parameter real nb = 1.3 from (0:inf);           // its slope factor
    parameter real cb = 7.5e-12 from (0:inf);       // the line's filter capacitor
    // Each pair's largest output current over the line's current, and its tanh width, at 1 uA of
    // line current and as powers of it: a = a0 (ib / 1 uA)^ea, w = w0 (ib / 1 uA)^ew.
    parameter real ai0 = 2.7 from (0:inf);          // input pair
    parameter real eai = 0.1;
    parameter real wi0 = 0.011 from (0:inf);
    parameter real ewi = 0.1;
    parameter real aj0 = 0.9 from (0:inf);          // gain-setting pair
    parameter real eaj = 0.1;
    parameter real wj0 = 0.1 from (0:inf);
    parameter real ewj = 0.1;
    parameter real vrf = 0.56;                      // the replica's level that VE is set against
    parameter real vos = 0.0;                       // systematic offset at the input
    parameter real ce = 0.3e-12 from (0:inf);       // the amplifier's output node
    // The input pair's current reaches VE through the folding nodes and the mirror: two equal lags
    // at fx0 (ib / 1 uA)^ex, each node's conductance following the line current.
    parameter real fx0 = 2e7 from (0:inf);
    parameter real ex = 0.5;

    // DIVIDER
    parameter real r1 = 120e3 from (0:inf);
    parameter real r2 = 120e3 from (0:inf);
    parameter real cbyp = 0.9e-12 from [0:inf);
    parameter real cin = 0.5e-12 from [0:inf);      // the amplifier's input

    real ipass, ib, icopy, ai, wi, aj, wj;

    // The gate's charge: the integral of cg0 + cg1 x + cg2 x^2 + cg3 x^3, x = v - vg0, with the
    // capacitance held at its end values outside vglo to vghi.
    analog function real gate_charge;
        input v, c0, c1, c2, c3, v0, vlo, vhi;
        real v, c0, c1, c2, c3, v0, vlo, vhi, x, xe;
        begin
            x = v - v0;
            xe = x;
            if (x < vlo - v0)
                xe = vlo - v0;
            else if (x > vhi - v0)
                xe = vhi - v0;
            gate_charge = c0 * xe + c1 * xe * xe / 2 + c2 * xe * xe * xe / 3 + c3 * xe * xe * xe * xe / 4
                          + (c0 + c1 * xe + c2 * xe * xe + c3 * xe * xe * xe) * (x - xe);
        end
    endfunction

    // EKV: weak inversion below vt, square law above, one smooth function of the gate drive.
    analog function real ekv;
        input v, ispec, vt, n, uth;
        real v, ispec, vt, n, uth, x;
        begin
            x = (v - vt) / (2 * n * uth);
            if (x < 30)
                x = ln(1 + exp(x));
            ekv = ispec * x * x;
        end
    endfunction

    analog begin
        // Mp's current at its gate drive; Md carries 1/K of it, Mn pulls its own from the gate.
        ipass = ekv(V(vin, g), isp, vtp, np, ut);
        I(vin, vout) <+ ipass * (1 + lam * (V(vin, vout) - vsd0));
        I(vin, g) <+ ipass / k + ddt(gate_charge(V(vin, g), cg0, cg1, cg2, cg3, vg0, vglo, vghi));
        I(g, vss) <+ ekv(V(ve, vss), isn, vtn, nn, ut);

        // The bias line: floor plus a copy of Md, into its diode and its filter capacitor.
        icopy = acp * pow(ipass / 1e-3, bcp);
        I(vss, iad) <+ ifl + icopy;
        I(iad, vss) <+ ekv(V(iad, vss), isb, vtb, nb, ut) + ddt(cb * V(iad, vss));

        // Both pairs' tails follow the line's diode current, not the instant pass current.
        ib = ekv(V(iad, vss), isb, vtb, nb, ut);
        ai = ai0 * pow(ib / 1e-6, eai);
        wi = wi0 * pow(ib / 1e-6, ewi);
        aj = aj0 * pow(ib / 1e-6, eaj);
        wj = wj0 * pow(ib / 1e-6, ewj);
        // The input pair's current, in uA on nx1 and nx2, lagged twice; the gain-setting pair's at once.
        I(nx1, vss) <+ 1e-6 * pow(ib / 1e-6, ex) * (V(nx1, vss) - ib / 1e-6 * ai * tanh((V(vref, vss) - V(fby, vss) - vos) / wi))
                       + ddt(1e-6 * V(nx1, vss) / (2 * `M_PI * fx0));
        I(nx2, vss) <+ 1e-6 * pow(ib / 1e-6, ex) * (V(nx2, vss) - V(nx1, vss))
                       + ddt(1e-6 * V(nx2, vss) / (2 * `M_PI * fx0));
        I(vss, ve) <+ 1e-6 * V(nx2, vss) - ib * aj * tanh((V(ve, vss) - vrf) / wj);
        I(ve, vss) <+ ddt(ce * V(ve, vss));

        // Divider with its bypass capacitor; the amplifier's input capacitance on fby.
        I(vout, fbx) <+ V(vout, fbx) / r1 + ddt(cbyp * V(vout, fbx));
        I(fbx, vss) <+ V(fbx, vss) / r2;
        I(fby, vss) <+ ddt(cin * V(fby, vss));

        // Output capacitor with its ESR; the load is the bench's.
        I(vout, nesr) <+ ddt(cout * V(vout, nesr));
        I(nesr, vss) <+ V(nesr, vss) / esr;
    end
endmodule
