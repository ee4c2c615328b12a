`include "constants.vams"
`include "disciplines.vams"

module prastim(ela, elb, vin, vdd, vss, phc, pha, wake, short, sel, dt, db);
    inout ela, elb;
    input vin, vdd, vss, phc, pha, wake, short, sel;
    input [0:14] dt;
    input [0:3] db;
    electrical ela, elb, vin, vdd, vss, phc, pha, wake, short, sel;
    electrical [0:14] dt;
    electrical [0:3] db;

    // lagged phase and wake states, 1 V while on
    electrical cathodic, anodic, awake;

    parameter real g = 2e-4 from (0:inf);
    parameter real vos = 0.0;
    parameter real a = 0.0;
    parameter real g_dac = 4e-7 from (0:inf);
    parameter real a_dac = 0.0;
    parameter real vknee = 0.15 from (0:inf);
    parameter real vsoft = 0.04 from (0:inf);
    parameter real tau = 20e-9 from (0:inf);
    parameter real tau_wake = 3e-6 from (0:inf);
    parameter real rshort = 1e3 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);
    parameter real ron = 1e3 from (0:inf);
    parameter real roff = 1e9 from (0:inf);

    genvar k;
    real supply, selected, code, amplitude, headroom_c, headroom_a, knee_c, knee_a, shorted;

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);

        // asleep the channel carries nothing, and it wakes as a first-order lag
        I(awake) <+ V(awake) - logistic((V(wake, vss) - 0.5 * supply) / vlogic);
        I(awake) <+ ddt(tau_wake * V(awake));

        // SEL takes the amplitude from the DAC's code instead of vin: 16 units a segment, binary below
        selected = logistic((V(sel, vss) - 0.5 * supply) / vlogic);
        code = 0.0;
        for (k = 0; k < 15; k = k + 1)
            code = code + 16.0 * logistic((V(dt[k], vss) - 0.5 * supply) / vlogic);
        for (k = 0; k < 4; k = k + 1)
            code = code + pow(2.0, k) * logistic((V(db[k], vss) - 0.5 * supply) / vlogic);
        amplitude = ((1.0 - selected) * g * (V(vin, vss) - vos) * (1.0 + a * (supply - 1.8)) +
                     selected * g_dac * code * (1.0 + a_dac * (supply - 1.8))) * V(awake);

        // phase switches with a first-order edge
        I(cathodic) <+ V(cathodic) - logistic((V(phc, vss) - 0.5 * supply) / vlogic);
        I(cathodic) <+ ddt(tau * V(cathodic));
        I(anodic) <+ V(anodic) - logistic((V(pha, vss) - 0.5 * supply) / vlogic);
        I(anodic) <+ ddt(tau * V(anodic));

        // compliance: min(headroom / vknee, 1) with the corner rounded over vsoft
        headroom_c = supply - V(elb, ela);
        headroom_a = supply - V(ela, elb);
        knee_c = (headroom_c - vsoft * softplus((headroom_c - vknee) / vsoft)) / vknee;
        knee_a = (headroom_a - vsoft * softplus((headroom_a - vknee) / vsoft)) / vknee;

        // cathodic: from ELB through the electrode into ELA
        I(ela, elb) <+ amplitude * (V(cathodic) * knee_c - V(anodic) * knee_a);

        // the VDD-side switch of each phase holds the electrode's common mode, and SHORT closes both
        shorted = logistic((V(short, vss) - 0.5 * supply) / vlogic) / rshort;
        I(elb, vdd) <+ V(elb, vdd) * (V(cathodic) / ron + shorted + 1.0 / roff);
        I(ela, vdd) <+ V(ela, vdd) * (V(anodic) / ron + shorted + 1.0 / roff);
    end
endmodule
