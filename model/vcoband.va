`include "disciplines.vams"
`include "constants.vams"

module vcoband(vctrl, band3, band2, band1, band0, en, outp, outn, clk);
    inout vctrl, band3, band2, band1, band0, en, outp, outn, clk;
    electrical vctrl, band3, band2, band1, band0, en, outp, outn, clk;

    parameter real f0 = 2.4e9;
    parameter real vcentre = 0.9;
    parameter real vlow = 0.35;
    parameter real vhigh = 1.45;
    parameter real amplitude = 0.6;
    parameter real vcm = 1.2;
    parameter real vdd = 1.8;
    parameter real phase0 = 0.0;
    parameter real sharpness = 6.0;
    parameter real steps = 2;
    parameter real guard = 100e-15;

    // each band's frequency as a cubic in vctrl - vcentre (Hz)
    parameter real band0_c0 = 2.4e9, band0_c1 = 50e6, band0_c2 = 0.0, band0_c3 = 0.0;
    parameter real band1_c0 = 2.4e9, band1_c1 = 50e6, band1_c2 = 0.0, band1_c3 = 0.0;
    parameter real band2_c0 = 2.4e9, band2_c1 = 50e6, band2_c2 = 0.0, band2_c3 = 0.0;
    parameter real band3_c0 = 2.4e9, band3_c1 = 50e6, band3_c2 = 0.0, band3_c3 = 0.0;
    parameter real band4_c0 = 2.4e9, band4_c1 = 50e6, band4_c2 = 0.0, band4_c3 = 0.0;
    parameter real band5_c0 = 2.4e9, band5_c1 = 50e6, band5_c2 = 0.0, band5_c3 = 0.0;
    parameter real band6_c0 = 2.4e9, band6_c1 = 50e6, band6_c2 = 0.0, band6_c3 = 0.0;
    parameter real band7_c0 = 2.4e9, band7_c1 = 50e6, band7_c2 = 0.0, band7_c3 = 0.0;
    parameter real band8_c0 = 2.4e9, band8_c1 = 50e6, band8_c2 = 0.0, band8_c3 = 0.0;
    parameter real band9_c0 = 2.4e9, band9_c1 = 50e6, band9_c2 = 0.0, band9_c3 = 0.0;
    parameter real band10_c0 = 2.4e9, band10_c1 = 50e6, band10_c2 = 0.0, band10_c3 = 0.0;
    parameter real band11_c0 = 2.4e9, band11_c1 = 50e6, band11_c2 = 0.0, band11_c3 = 0.0;
    parameter real band12_c0 = 2.4e9, band12_c1 = 50e6, band12_c2 = 0.0, band12_c3 = 0.0;
    parameter real band13_c0 = 2.4e9, band13_c1 = 50e6, band13_c2 = 0.0, band13_c3 = 0.0;
    parameter real band14_c0 = 2.4e9, band14_c1 = 50e6, band14_c2 = 0.0, band14_c3 = 0.0;
    parameter real band15_c0 = 2.4e9, band15_c1 = 50e6, band15_c2 = 0.0, band15_c3 = 0.0;

    integer code;
    real c0, c1, c2, c3, x, slope, frequency, phase, wave, crossing, running;

    analog begin
        code = (V(band3) > 0.5 * vdd) * 8 + (V(band2) > 0.5 * vdd) * 4
             + (V(band1) > 0.5 * vdd) * 2 + (V(band0) > 0.5 * vdd);
        case (code)
            0: begin c0 = band0_c0; c1 = band0_c1; c2 = band0_c2; c3 = band0_c3; end
            1: begin c0 = band1_c0; c1 = band1_c1; c2 = band1_c2; c3 = band1_c3; end
            2: begin c0 = band2_c0; c1 = band2_c1; c2 = band2_c2; c3 = band2_c3; end
            3: begin c0 = band3_c0; c1 = band3_c1; c2 = band3_c2; c3 = band3_c3; end
            4: begin c0 = band4_c0; c1 = band4_c1; c2 = band4_c2; c3 = band4_c3; end
            5: begin c0 = band5_c0; c1 = band5_c1; c2 = band5_c2; c3 = band5_c3; end
            6: begin c0 = band6_c0; c1 = band6_c1; c2 = band6_c2; c3 = band6_c3; end
            7: begin c0 = band7_c0; c1 = band7_c1; c2 = band7_c2; c3 = band7_c3; end
            8: begin c0 = band8_c0; c1 = band8_c1; c2 = band8_c2; c3 = band8_c3; end
            9: begin c0 = band9_c0; c1 = band9_c1; c2 = band9_c2; c3 = band9_c3; end
            10: begin c0 = band10_c0; c1 = band10_c1; c2 = band10_c2; c3 = band10_c3; end
            11: begin c0 = band11_c0; c1 = band11_c1; c2 = band11_c2; c3 = band11_c3; end
            12: begin c0 = band12_c0; c1 = band12_c1; c2 = band12_c2; c3 = band12_c3; end
            13: begin c0 = band13_c0; c1 = band13_c1; c2 = band13_c2; c3 = band13_c3; end
            14: begin c0 = band14_c0; c1 = band14_c1; c2 = band14_c2; c3 = band14_c3; end
            15: begin c0 = band15_c0; c1 = band15_c1; c2 = band15_c2; c3 = band15_c3; end
            default: begin c0 = f0; c1 = 0.0; c2 = 0.0; c3 = 0.0; end
        endcase

        // the cubic holds inside the table, and its end slope carries on outside
        x = min(max(V(vctrl), vlow), vhigh) - vcentre;
        slope = c1 + x * (2 * c2 + 3 * x * c3);
        frequency = c0 + x * (c1 + x * (c2 + x * c3)) + slope * (V(vctrl) - vcentre - x);
        frequency = max(frequency, 0.5 * f0);

        // phase in cycles
        // The nominal phase is taken from time and only the excess is
        // integrated, and the starting phase is added outside idt, whose
        // initial condition OpenVAF applies at the operating point alone.
        phase = f0 * $abstime + phase0 + idt(frequency - f0, 0);
        wave = sin(2 * `M_PI * phase);

        // oscillation only while en is high
        running = 0.5 * (1 + tanh(20 * (V(en) / vdd - 0.5)));
        V(outp) <+ vcm + 0.5 * amplitude * running * wave;
        V(outn) <+ vcm - 0.5 * amplitude * running * wave;
        V(clk) <+ 0.5 * vdd * running * (1 + tanh(sharpness * wave));

        // Each step ends just past the next half-cycle crossing of clk, so a
        // threshold bridge sees every edge within the guard time. The guard
        // leaves clk about 8 mV past the threshold, well clear of the 0.9 mV
        // that the simulator's relative tolerance allows on the node. With
        // 1 fs a step cut short just after an edge could read clk back across
        // the threshold, and the divider counted an extra edge.
        crossing = (floor(2 * phase) + 1) / 2;
        if (running > 1e-3)
            $bound_step(min(1 / (steps * frequency), (crossing - phase) / frequency + guard));
    end
endmodule
