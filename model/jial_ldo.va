// Behavioural model of the Jial regulator, with its parameters fitted at one corner.
`include "disciplines.vams"
`include "constants.vams"

// FBTOP is the top of the divider. Left unconnected it is tied to VOUT, as in jial_ldo, and
// a loop probe placed between VOUT and FBTOP breaks the loop where the transistor bench does.
module jial_ldo(VIN, VSS, VREF, VOUT, PD, FBTOP);
inout VIN, VSS, VREF, VOUT, PD, FBTOP;
electrical VIN, VSS, VREF, VOUT, PD, FBTOP;
electrical GATE, FB, OP;

// COMPOUND AMPLIFIER
parameter real gm = 46u from (0:inf);           // OTA transconductance, S
parameter real itail = 10u from (0:inf);        // OTA tail current, A
parameter real ro = 20M from (0:inf);           // output resistance at GATE
parameter real co = 0.3p from [0:inf);          // capacitance at GATE besides the pass device, wire included
parameter real ratio = 5e4 from (0:inf);        // DC gain of the OpAmp path over the OTA
parameter real fz = 14k from (0:inf);           // compound zero, Hz
parameter real iinj = 4u from (0:inf);          // injector bound at GATE, A
parameter real swing = 2 from (0:inf);          // OpAmp output swing over the injector's linear range
parameter real iq = 30u from [0:inf);           // supply current of the bias and amplifiers

// PASS DEVICE
parameter real kp = 40m from (0:inf);           // A/V^2 in strong inversion
parameter real vth = 0.6 from (0:inf);          // threshold magnitude, V
parameter real n = 1.3 from [1:inf);            // slope factor
parameter real lambda = 0.1 from [0:inf);       // 1/V
parameter real cgs = 1.5p from [0:inf);         // gate to source, bulk included
parameter real cgd = 0.3p from [0:inf);         // gate to drain

// MILLER CAPACITOR, OUTPUT AND DIVIDER
parameter real cc = 29p from [0:inf);
parameter real cout = 300p from [0:inf);
parameter real rtop = 65k from (0:inf);         // 27 rhigh units
parameter real rbot = 60k from (0:inf);         // 25 rhigh units
parameter real cfb = 40f from [0:inf);          // wire load at FB

// POWER-DOWN
parameter real rpull = 10k from (0:inf);        // GATE to VIN while PD is high
parameter real rdischarge = 10k from (0:inf);   // VOUT to VSS while PD is high

real on, vid, vlinear, vswing, ut, qf, qr, ids;

analog begin
    // The model does not include the bias restart time after PD falls.
    on = 1.0 / (1.0 + limexp((V(PD, VSS) - 0.5 * V(VIN, VSS)) / 0.05));
    I(VIN, VSS) <+ on * iq;
    I(GATE, VIN) <+ (1.0 - on) * V(GATE, VIN) / rpull;
    I(VOUT, VSS) <+ (1.0 - on) * V(VOUT, VSS) / rdischarge;

    // OTA
    // FB above VREF pushes current into GATE, which turns the pass device down.
    vid = V(FB, VREF);
    I(VIN, GATE) <+ on * itail * tanh(gm * vid / itail);
    I(GATE, VIN) <+ V(GATE, VIN) / ro;
    I(GATE, VSS) <+ co * ddt(V(GATE, VSS));

    // OUTPUT SWING
    // The OTA cannot drive GATE beyond its rails, so a conductance turns on past each rail.
    I(GATE, VIN) <+ 1m * 25m * ln(1.0 + limexp(V(GATE, VIN) / 25m));
    I(VSS, GATE) <+ 1m * 25m * ln(1.0 + limexp(V(VSS, GATE) / 25m));

    // OPAMP PATH AND INJECTOR
    // V(OP) is the OpAmp's output expressed as an OTA input voltage. It integrates vid with
    // unity gain at fz and leaks at fz / (1 + ratio), so the two paths carry equal current at
    // fz. Its swing ends at a few injector ranges, as a real output stage ends at its rails,
    // so that it comes back from saturation without winding up.
    vlinear = iinj / gm;
    vswing = swing * vlinear;
    I(OP, VSS) <+ V(OP, VSS) / ratio - on * vid;
    I(OP, VSS) <+ ddt(V(OP, VSS)) * (1.0 + ratio) / (ratio * `M_TWO_PI * fz);
    I(OP, VSS) <+ 100.0 * 1m * ln(1.0 + limexp((V(OP, VSS) - vswing) / 1m));
    I(OP, VSS) <+ -100.0 * 1m * ln(1.0 + limexp((-V(OP, VSS) - vswing) / 1m));
    I(VIN, GATE) <+ on * iinj * tanh(V(OP, VSS) / vlinear);

    // PASS DEVICE
    // EKV-style interpolation, square law in strong inversion and exponential below it.
    ut = $vt;
    qf = ln(1.0 + limexp((V(VIN, GATE) - vth) / (2.0 * n * ut)));
    qr = ln(1.0 + limexp((V(VIN, GATE) - vth - n * V(VIN, VOUT)) / (2.0 * n * ut)));
    ids = kp * pow(2.0 * n * ut, 2) * (qf * qf - qr * qr) * (1.0 + lambda * abs(V(VIN, VOUT)));
    I(VIN, VOUT) <+ ids;
    I(GATE, VIN) <+ cgs * ddt(V(GATE, VIN));
    I(GATE, VOUT) <+ cgd * ddt(V(GATE, VOUT));

    // MILLER CAPACITOR AND OUTPUT
    I(GATE, VOUT) <+ cc * ddt(V(GATE, VOUT));
    I(VOUT, VSS) <+ cout * ddt(V(VOUT, VSS));

    // DIVIDER
    if (!$port_connected(FBTOP))
        V(VOUT, FBTOP) <+ 0.0;
    I(FBTOP, FB) <+ V(FBTOP, FB) / rtop;
    I(FB, VSS) <+ V(FB, VSS) / rbot;
    I(FB, VSS) <+ cfb * ddt(V(FB, VSS));
end

endmodule
