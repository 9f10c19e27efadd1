`include "constants.vams"
`include "disciplines.vams"

module nestrak(IN, CSAOUT, SHOUT, CMP1, CMP2, TH1, TH2, VBL, VDD, VSS, FAST);
    inout IN, CSAOUT, SHOUT, CMP1, CMP2, TH1, TH2, VBL, VDD, VSS, FAST;
    electrical IN, CSAOUT, SHOUT, CMP1, CMP2, TH1, TH2, VBL, VDD, VSS, FAST;
    electrical csa, pzo, sum, inm, amp, gain, second, servo, fire1, fire2;

    // preamplifier
    parameter real vin = 0.424;                             // idle level of IN and CSAOUT, measured
    parameter real cf = 0.500e-12 from (0:inf);             // Cf, cap_cmim at the corner
    parameter real rf = 398.6e3 from (0:inf);               // Rf, rhigh at the corner
    parameter real gm = 21.9e-3 from (0:inf);               // input transistor at its operating point
    parameter real ro = 32.3e3 from (0:inf);                // output resistance, fitted
    parameter real cin = 7.8e-12 from (0:inf);              // input capacitance, fitted
    parameter real cout = 0.50e-12 from (0:inf);            // output capacitance, fitted

    // pole-zero network and multiple-feedback low-pass
    parameter real cpz = 4.002e-12 from (0:inf);            // eight cap_cmim at the corner
    parameter real rpz = 49.83e3 from (0:inf);              // eight rhigh at the corner
    parameter real r1 = 1.108e3 from (0:inf);               // rppd at the corner
    parameter real c1 = 2.104e-12 from (0:inf);             // cap_cmim at the corner
    parameter real r2 = 23.71e3 from (0:inf);               // rppd at the corner
    parameter real r3 = 707.0 from (0:inf);                 // rppd at the corner
    parameter real c2 = 0.533e-12 from (0:inf);             // cap_cmim at the corner
    parameter real a0 = 209 from (1:inf);                   // op-amp dc gain, fitted
    parameter real gbw = 974e6 from (0:inf);                // op-amp gain-bandwidth in Hz, fitted
    parameter real fp2 = 348e6 from (0:inf);                // op-amp second pole in Hz, fitted

    // servo
    parameter real tslow = 10e-6 from (0:inf);              // loop time constant with FAST low, measured
    parameter real tfast = 0.2e-6 from (0:inf);             // loop time constant with FAST high, measured
    parameter real shoffset = 0.0;                          // servo input offset, SHOUT's idle level above VBL

    // comparators
    parameter real offset1 = 0.0;                           // flip point of comparator one above TH1
    parameter real offset2 = 0.0;                           // flip point of comparator two above TH2
    parameter real tcmp = 2e-9 from (0:inf);                // delay over ln 2, measured
    parameter real vsmooth = 0.5e-3 from (0:inf);           // width of the smooth flip, chosen

    // outputs and logic levels, chosen
    parameter real rout = 100.0 from (0:inf);
    parameter real rcmp = 1e3 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    // conductance of the normalised state nodes
    parameter real gnode = 1e-3 from (0:inf);

    real supply, fastness, rate;

    analog begin
        supply = V(VDD, VSS);

        // preamplifier, a transconductor with Cf and Rf from its output back to IN
        I(IN, VSS) <+ cin * ddt(V(IN, VSS));
        I(IN, csa) <+ cf * ddt(V(IN, csa)) + V(IN, csa) / rf;
        I(csa, VSS) <+ gm * (V(IN, VSS) - vin) + (V(csa, VSS) - vin) / ro + cout * ddt(V(csa, VSS));
        I(CSAOUT, csa) <+ V(CSAOUT, csa) / rout;

        // pole-zero network
        I(csa, pzo) <+ cpz * ddt(V(csa, pzo)) + V(csa, pzo) / rpz;

        // multiple-feedback low-pass, summing node at VBL
        I(pzo, sum) <+ V(pzo, sum) / r1;
        I(sum, VSS) <+ c1 * ddt(V(sum, VSS));
        I(sum, amp) <+ V(sum, amp) / r2;
        I(sum, inm) <+ V(sum, inm) / r3;
        I(inm, amp) <+ c2 * ddt(V(inm, amp));

        // op-amp with two poles
        I(gain) <+ gnode * (ddt(V(gain)) / (`M_TWO_PI * gbw) + V(gain) / a0 - V(VBL, inm));
        I(second) <+ gnode * (ddt(V(second)) / (`M_TWO_PI * fp2) + V(second) - V(gain));
        // output through rout, because an ideal output source stopped co-simulated runs on their time step
        I(amp, VSS) <+ (V(amp, VSS) - V(VBL, VSS) - V(second)) / rout;
        I(SHOUT, amp) <+ V(SHOUT, amp) / rout;

        // servo, an integrator of SHOUT against VBL whose current enters the summing node
        fastness = 0.5 * (1 + tanh((V(FAST, VSS) - 0.5 * supply) / vlogic));
        rate = fastness / tfast + (1 - fastness) / tslow;
        I(servo) <+ gnode * tslow * (ddt(V(servo)) - rate * (V(SHOUT, VBL) - shoffset));
        I(VSS, sum) <+ V(servo) / r2;

        // comparators fire while SHOUT is below their flip points
        I(fire1) <+ gnode * (tcmp * ddt(V(fire1)) + V(fire1) - 0.5 * (1 + tanh((V(TH1, SHOUT) + offset1) / vsmooth)));
        I(fire2) <+ gnode * (tcmp * ddt(V(fire2)) + V(fire2) - 0.5 * (1 + tanh((V(TH2, SHOUT) + offset2) / vsmooth)));
        I(CMP1, VSS) <+ (V(CMP1, VSS) - supply * V(fire1)) / rcmp;
        I(CMP2, VSS) <+ (V(CMP2, VSS) - supply * V(fire2)) / rcmp;
    end
endmodule
