// Behavioural model of the bedeit current driver.
`include "disciplines.vams"
`include "constants.vams"

module bedeit_model(vdd, vccd, vss, vinp, vinn, vref, rst, hold, slow, out);
    inout vdd, vccd, vss, vinp, vinn, vref, rst, hold, slow, out;
    electrical vdd, vccd, vss, vinp, vinn, vref, rst, hold, slow, out;
    electrical yp, yn;  // input as each half passes it on, in volts of vinp - vinn
    electrical cd;      // integrator voltage, counted from its preset
    electrical gate;    // trim gate, counted from its preset
    electrical zb;      // inner end of the output's series R-C branch
    electrical xs;      // out - vref as the integrator sees it
    electrical latch;   // gain cut, 1 while set by slow or hold, cleared only by rst

    // HALVES
    // Each half is a transconductance with static and charge-like (ddt) distortion, followed
    // by its own pole. Even orders cancel only while the two halves move together.
    parameter real gp = 1e-3;               // PMOS half, A/V
    parameter real b2p = 0.0;               // 1/V
    parameter real b3p = 0.0;               // 1/V^2
    parameter real q2p = 0.0;               // s/V
    parameter real q3p = 0.0;               // s/V^2
    parameter real fpp = 300e6 from (0:inf);
    parameter real gn = 1e-3;               // NMOS half
    parameter real b2n = 0.0;
    parameter real b3n = 0.0;
    parameter real q2n = 0.0;
    parameter real q3n = 0.0;
    parameter real fpn = 300e6 from (0:inf);
    parameter real ip0 = 700e-6;            // quiescent current of each half
    parameter real iimb = 0.0;              // DC imbalance of the halves at the preset trim
    parameter real vkp = 0.2 from (0:inf);  // knee of the PMOS half below vdd
    parameter real vkn = 0.2 from (0:inf);  // knee of the NMOS half above vss

    // OUTPUT NODE
    parameter real vlevel = 1.65;           // output level of the fit, where the conductance carries nothing
    parameter real rout = 1e6 from (0:inf);
    parameter real r2 = 0.0;                // A/V^2
    parameter real r3 = 0.0;                // A/V^3
    parameter real cout = 1e-12 from [0:inf);
    parameter real cb = 0.1e-12 from [0:inf);   // series R-C branch: the cascode sources seen through
    parameter real rb = 100e3 from (0:inf);      // their Cgs and the mirror conductance

    // SERVO
    parameter real gs = 1e-7 from (0:inf);       // integrator current per volt of out - vref
    parameter real ios = 1e-6 from (0:inf);      // integrator's largest output current
    parameter real vos = 0.0;                    // out - vref where the integrator gives no current
    parameter real cint = 20e-12 from (0:inf);   // Cd with the gain cut closed, gate plates included
    parameter real rint = 1e9 from (0:inf);      // integrator output resistance, the leak
    parameter real gtrim = 100e-6 from (0:inf);  // output current per volt on the trim gate
    parameter real itrim = 60e-6 from (0:inf);   // largest trim current at the output
    parameter real vcd_low = -1.0;               // swing of Cd about its preset
    parameter real vcd_high = 1.0;
    parameter real fx = 400e3 from (0:inf);      // excess pole of the divider, integrator and trim path
    parameter real rswing = 1e3 from (0:inf);    // beyond the swing

    // GAIN CUT
    // With the cut open the gate follows cd only through ccut_a against ccut_b, and drifts to its
    // preset through gleak. ccut_b is part of cint, so the closed cut leaves the loop as it was.
    parameter real ccut_a = 0.4e-12 from [0:inf);  // cd to gate
    parameter real ccut_b = 4.7e-12 from (0:inf);  // gate to ground
    parameter real gleak = 1e-12 from [0:inf);     // open gate to its preset, in the fit ngspice's gmin
    parameter real gcut = 1e-3 from (0:inf);       // closed switch, its pole far above the servo's
    parameter real tlatch = 10e-9 from (0:inf);    // settling of the cut latch

    // RESET
    parameter real ron = 1e3 from (0:inf);       // clamp from out to vref
    parameter real rpreset = 10e3 from (0:inf);  // switch from Cd to its preset
    parameter real vrst = 0.02 from (0:inf);     // width of the rst threshold at vccd/2

    // SUPPLIES
    parameter real idd_on = 2e-3;
    parameter real idd_reset = 1e-3;
    parameter real iccd = 0.0;

    real on, run, set, closed, x, up, un, ip, in, vcd, error, beyond, trim, v;

    analog begin
        on = 0.5*(1 - tanh((V(rst, vss) - 0.5*V(vccd, vss))/vrst));
        run = 0.5*(1 - tanh((V(hold, vss) - 0.5*V(vccd, vss))/vrst));

        // cut latch, reset first
        // The small leak only gives the latch a DC solution; it would take hours to clear it.
        set = 1 - 0.25*(1 - tanh((V(slow, vss) - 0.5*V(vccd, vss))/vrst))
                      *(1 - tanh((V(hold, vss) - 0.5*V(vccd, vss))/vrst));
        I(latch) <+ tlatch*ddt(V(latch)) - on*set*(1 - V(latch)) + (1 - on)*V(latch) + 1e-12*V(latch);
        closed = run*(1 - V(latch));

        // halves
        x = V(vinp, vinn);
        up = x + b2p*x*x + b3p*x*x*x + ddt(q2p*x*x + q3p*x*x*x);
        un = x + b2n*x*x + b3n*x*x*x + ddt(q2n*x*x + q3n*x*x*x);
        I(yp) <+ V(yp) - up;
        I(yp) <+ ddt(V(yp))/(`M_TWO_PI*fpp);
        I(yn) <+ V(yn) - un;
        I(yn) <+ ddt(V(yn))/(`M_TWO_PI*fpn);

        // servo integrator, stopped with cd untouched while hold is high
        I(xs) <+ V(xs) - V(out, vref);
        I(xs) <+ ddt(V(xs))/(`M_TWO_PI*fx);
        vcd = V(cd);
        error = V(xs) - vos;
        beyond = 0.0;
        if (vcd > vcd_high)
            beyond = (vcd - vcd_high)/rswing;
        else if (vcd < vcd_low)
            beyond = (vcd - vcd_low)/rswing;
        I(cd) <+ run*(ios*tanh(gs*error/ios) + vcd/rint + beyond);
        I(cd) <+ (cint - ccut_b)*ddt(vcd);
        I(cd) <+ (1 - on)*vcd/rpreset;

        // gain cut and trim gate, both preset in reset
        I(cd, gate) <+ closed*gcut*V(cd, gate);
        I(cd, gate) <+ ccut_a*ddt(V(cd, gate));
        I(gate) <+ ccut_b*ddt(V(gate));
        I(gate) <+ ((1 - closed)*gleak + (1 - on)/rpreset)*V(gate);
        trim = itrim*tanh(gtrim*V(gate)/itrim);

        // output halves, each losing its current near its rail, both cut off in reset
        ip = tanh(V(vdd, out)/vkp)*(ip0 + gp*V(yp));
        in = tanh(V(out, vss)/vkn)*(ip0 - iimb - gn*V(yn) - trim);
        I(vdd, out) <+ on*ip;
        I(out, vss) <+ on*in;

        // output node and clamp
        // The output conductance returns to the supplies, not to vref, so an AC test at vref
        // sees only the servo and the clamp.
        v = V(out, vss) - vlevel;
        I(out, vss) <+ v/rout + r2*v*v + r3*v*v*v;
        I(out, vss) <+ cout*ddt(V(out, vss));
        I(out, zb) <+ V(out, zb)/rb;
        I(zb, vss) <+ cb*ddt(V(zb, vss));
        I(out, vref) <+ (1 - on)*V(out, vref)/ron;

        // supplies, less the halves' own current
        I(vdd, vss) <+ on*(idd_on - ip0) + (1 - on)*idd_reset;
        I(vccd, vss) <+ iccd;
    end
endmodule
