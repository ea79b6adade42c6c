// Behavioural model of the Jial regulator, with its parameters fitted at one corner.
`include "disciplines.vams"
`include "constants.vams"

// FBTOP is the top of the divider. Left unconnected it is tied to VOUT, as in jial_ldo, and
// a loop probe placed between VOUT and FBTOP breaks the loop where the transistor bench does.
module jial_ldo(VIN, VSS, VREF, VOUT, PD, FBTOP);
inout VIN, VSS, VREF, VOUT, PD, FBTOP;
electrical VIN, VSS, VREF, VOUT, PD, FBTOP;
electrical GATE, FB, OP, FF;

// COMPOUND AMPLIFIER
parameter real gm = 46u from (0:inf);           // OTA transconductance, S
parameter real itail = 10u from (0:inf);        // OTA tail current, A
parameter real ratio = 5e4 from (0:inf);        // DC gain of the OpAmp path over the OTA
parameter real fz = 14k from (0:inf);           // compound zero, Hz
parameter real iinj = 4u from (0:inf);          // injector bound at GATE, A
parameter real swing = 2 from (0:inf);          // OpAmp output swing over the injector's linear range
parameter real iq = 30u from [0:inf);           // supply current of the bias and amplifiers

// ADMITTANCE AT GATE
// The amplifier's and the feedforward's, beside the pass device and Cc. Both conductances change
// from light to heavy load, so each runs linear in its own voltage between the two loads' GATE
// voltages and holds its end value beyond them. The one to VSS is negative where VIN moves the
// current into GATE more than GATE itself does.
parameter real ro = 3M from (0:inf);            // resistance from GATE to VIN at heavy load
parameter real rol = 3M from (0:inf);           // the same at light load
parameter real gvss = 0;                        // conductance from GATE to VSS at heavy load, S
parameter real gvssl = 0;                       // the same at light load, S
parameter real vsgh = 0.9 from (0:inf);         // V(VIN, GATE) at heavy load
parameter real vsgl = 0.55 from (0:inf);        // V(VIN, GATE) at light load
parameter real vgh = 2.4 from (0:inf);          // V(GATE, VSS) at heavy load
parameter real vgl = 2.75 from (0:inf);         // V(GATE, VSS) at light load
parameter real cvin = 0.2p;                     // capacitance from GATE to VIN besides cgs, F
parameter real co = 0.6p from [0:inf);          // capacitance from GATE to VSS, wire included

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
parameter real cfb = 0.4p from [0:inf);         // capacitance at FB, the wire and the amplifiers' inputs
parameter real cfbvin = 10f;                    // capacitance from VIN to FB through the amplifiers' inputs

// SUPPLY FEEDFORWARD
parameter real cff = 30p from [0:inf);          // CX as its current reaches GATE through the buffer, F
parameter real fff = 1.5M from (0:inf);         // pole of the common-gate buffer, Hz

// POWER-DOWN
parameter real rpull = 10k from (0:inf);        // GATE to VIN while PD is high
parameter real rdischarge = 10k from (0:inf);   // VOUT to VSS while PD is high

real on, vid, vlinear, vswing, ut, qf, qr, ids;

// Current of a conductance that runs linear from g1 at x1 to g2 at x2 and holds its end values
// beyond them. Only the conductance is measured, so the current is zero at x1, the heavy load,
// where the amplifier's bounds and supply current are read.
analog function real ramped;
    input x, x1, g1, x2, g2;
    real x, x1, g1, x2, g2, low, high, glow, slope, inside;
    begin
        low = min(x1, x2);
        high = max(x1, x2);
        glow = (x1 < x2) ? g1 : g2;
        slope = (g2 - g1) / (x2 - x1);
        inside = min(max(x, low), high);
        ramped = glow * (x - x1) + slope * (0.5 * (inside - low) * (inside - low) + (inside - low) * (x - inside)
                 - 0.5 * (x1 - low) * (x1 - low));
    end
endfunction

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

    // ADMITTANCE AT GATE
    I(GATE, VIN) <+ -ramped(V(VIN, GATE), vsgh, 1.0 / ro, vsgl, 1.0 / rol);
    I(GATE, VIN) <+ cvin * ddt(V(GATE, VIN));
    I(GATE, VSS) <+ on * ramped(V(GATE, VSS), vgh, gvss, vgl, gvssl);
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

    // SUPPLY FEEDFORWARD
    // V(FF) is the change of VIN through the buffer's pole, scaled so that the current into
    // GATE is V(FF) times cff * 2 pi fff. FF draws nothing from VIN and is zero at DC.
    I(FF, VSS) <+ V(FF, VSS) + (ddt(V(FF, VSS)) - ddt(V(VIN, VSS))) / (`M_TWO_PI * fff);
    I(VIN, GATE) <+ on * cff * `M_TWO_PI * fff * V(FF, VSS);

    // DIVIDER
    if (!$port_connected(FBTOP))
        V(VOUT, FBTOP) <+ 0.0;
    I(FBTOP, FB) <+ V(FBTOP, FB) / rtop;
    I(FB, VSS) <+ V(FB, VSS) / rbot;
    I(FB, VSS) <+ cfb * ddt(V(FB, VSS));
    I(VIN, FB) <+ cfbvin * ddt(V(VIN, FB));
end

endmodule
