// TOULA capless LDO, behavioural model of the whole regulator

`include "disciplines.vams"

module toula(VIN, VREF, VOUT, VSS, TRIM0, TRIM1, TRIM2);
    inout VIN, VREF, VOUT, VSS;
    input TRIM0, TRIM1, TRIM2;
    electrical VIN, VREF, VOUT, VSS, TRIM0, TRIM1, TRIM2;

    // Internal nodes are in lower case, because ngspice looks up v(ndut#gate) in lower case.
    electrical gate, fb, lag;

    // Defaults are the fit at tt, rounded; the model bench sets every parameter from its own runs.

    // bias cell
    parameter real ibias = 0.76e-6 from [0:inf);

    // OTA
    parameter real tail_fixed = 0.30e-6 from [0:inf);
    parameter real tail_gain = 1.87 from [0:inf);
    parameter real vlin = 0.087 from (0:inf);
    parameter real vos = -0.002;
    parameter real rota = 4.3e6 from (0:inf);
    parameter real vsg_bal = 0.60;
    parameter real cota = 0.14e-12 from [0:inf);

    // pass device and replica
    parameter real ispec = 4.9e-3 from (0:inf);
    parameter real vth = 0.99;
    parameter real nvt = 0.060 from (0:inf);
    parameter real lambda = 0.72 from [0:inf);
    parameter real vknee = 0.052 from (0:inf);
    parameter real cgs = 0.85e-12 from [0:inf);
    parameter real cgd = 0.27e-12 from [0:inf);
    parameter real replica = 0.24 from [0:inf);
    parameter real clamp = 1.0e-6 from (0:inf);
    parameter real clamp_sharpness = 3.5 from (0:inf);

    // Miller capacitor, divider, output capacitor
    parameter real cc = 11.8e-12 from [0:inf);
    parameter real rtop = 621e3 from (0:inf);
    parameter real rbot = 599e3 from (0:inf);
    parameter real cff = 4.0e-12 from [0:inf);
    parameter real cout = 50.9e-12 from [0:inf);
    parameter real cfb = 0.53e-12 from [0:inf);
    parameter real cvout = 0.54e-12 from [0:inf);

    // output trim: segments of 1, 2 and 4 units under rbot, each with its shorting switch
    parameter real trim_unit = 5.06e3 from (0:inf);
    parameter real trim_switch = 0.18e3 from (0:inf);

    // dip comparator
    parameter real pull_max = 24e-6 from [0:inf);
    parameter real trip = 0.0123;
    parameter real trip_slope = 0.64e-3 from (0:inf);
    parameter real pull_span = 0.063 from (0:inf);
    parameter real pull_exponent = 1.24 from (0:inf);
    parameter real tau_pull = 27e-9 from (0:inf);

    real vsg, vsd, drive, ipass, ireplica, isense, itail, iota, ramp, ipull;
    real on0, on1, on2, rlower;

    analog begin
        // pass device: square of a softplus, exponential below vth and square law above
        vsg = V(VIN, gate);
        vsd = V(VIN, VOUT);
        drive = (vsg - vth) / (2 * nvt);
        if (drive > 40)
            ipass = ispec * drive * drive;
        else
            ipass = ispec * pow(ln(1 + exp(drive)), 2);
        ipass = ipass * (1 + lambda * vsd) * tanh(vsd / vknee);
        I(VIN, VOUT) <+ ipass;
        I(gate, VIN) <+ cgs * ddt(V(gate, VIN));
        I(gate, VOUT) <+ cgd * ddt(V(gate, VOUT));

        // replica, clamped into the OTA
        ireplica = replica * max(ipass, 0);
        isense = ireplica / pow(1 + pow(ireplica / clamp, clamp_sharpness), 1 / clamp_sharpness);
        I(VIN, VSS) <+ isense;

        // OTA: tanh-limited transconductor with its tail
        itail = tail_fixed + tail_gain * isense;
        iota = itail * tanh((V(fb, VREF) - vos) / vlin) + (vsg - vsg_bal) / rota;
        I(VIN, gate) <+ iota;
        I(gate, VIN) <+ cota * ddt(V(gate, VIN));
        I(VIN, VSS) <+ itail + ibias;

        // Miller capacitor
        I(gate, VOUT) <+ cc * ddt(V(gate, VOUT));

        // trim switches
        // Each switch turns on smoothly as its bit passes half of VOUT, the register's supply, so
        // that the model has no event. The bits only steer the switches and draw no current.
        on0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * V(VOUT, VSS)) / 0.05));
        on1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * V(VOUT, VSS)) / 0.05));
        on2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * V(VOUT, VSS)) / 0.05));
        rlower = rbot + 1 / (1 / trim_unit + on0 / trim_switch) + 1 / (1 / (2 * trim_unit) + on1 / trim_switch)
                 + 1 / (1 / (4 * trim_unit) + on2 / trim_switch);

        // divider with Cff across the upper string, output capacitor, and what the blocks add to
        // ground at FB (divider, OTA and comparator inputs) and at VOUT (plates and pass drain)
        I(VOUT, fb) <+ V(VOUT, fb) / rtop + cff * ddt(V(VOUT, fb));
        I(fb, VSS) <+ V(fb, VSS) / rlower + cfb * ddt(V(fb, VSS));
        I(VOUT, VSS) <+ (cout + cvout) * ddt(V(VOUT, VSS));

        // dip comparator: VREF - FB behind a first-order lag, 1 S against tau_pull farads, then a
        // ramp from the trip point with an exponential foot, raised to a power and bent over to pull_max
        I(lag, VSS) <+ V(lag, VSS) - V(VREF, fb);
        I(lag, VSS) <+ tau_pull * ddt(V(lag, VSS));
        ramp = (V(lag, VSS) - trip) / trip_slope;
        if (ramp < 40)
            ramp = ln(1 + exp(ramp));
        ipull = pull_max * tanh(pow(trip_slope * ramp / pull_span, pull_exponent));

        // Hold the pull-down off as GATE nears VSS, so that it cannot drive GATE below ground at power-up.
        I(gate, VSS) <+ ipull * tanh(max(V(gate, VSS), 0) / 0.05);
    end
endmodule
