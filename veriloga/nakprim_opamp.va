// Behavioural model of nakprim_opamp at 0.9 V and 100 nA bias

`include "disciplines.vams"

module nakprim_opamp(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical first, pair, second;

    // Fitted values
    `include "nakprim_opamp_params.va"

    // Input offset, as the offset bench reads it
    (*type="instance"*) parameter real offset = 0 from [-0.1:0.1];

    // The internal nodes carry volts on 1 nF and 1 uS, far above gmin, so that a
    // DC gain over 100 dB is not shunted away.
    localparam real internal_capacitance = 1e-9;
    localparam real internal_conductance = 1e-6;
    localparam real output_resistance = 100;
    localparam real common_mode_softness = 20e-3;
    localparam real clamp_softness = 5e-3;

    real pi, first_conductance, transconductance, pair_current, edge_share;
    real differential, common, boundary, window, current;
    real low, high, centre, half, swing, clamp, output_time, zero_time;
    real target, output_current, ratio, bias;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        begin
            sigmoid = 0.5*(1 + tanh(0.5*x));
        end
    endfunction

    // Positive part of a current, smooth through zero, so that a source from VDD
    // and a sink to VSS add up to the current
    analog function real positive_part;
        input x, width;
        real x, width;
        begin
            positive_part = 0.5*(x + sqrt(x*x + width*width));
        end
    endfunction

    analog begin
        pi = 3.141592653589793;

        // Dominant pole
        first_conductance = internal_capacitance*2*pi*pole1;
        transconductance = gain*first_conductance;
        pair_current = pair_slew*internal_capacitance;

        // Share of the DC gain left at the edges of the ranges, 80 dB as the range bench reads them
        edge_share = 1e4/gain;

        // Input pair and its common-mode window
        differential = V(INP, INN) + offset;
        common = 0.5*(V(INP, VSS) + V(INN, VSS));
        boundary = common_mode_low - common_mode_softness*ln(edge_share/(1 - edge_share));
        window = sigmoid((common - boundary)/common_mode_softness);
        boundary = V(VDD, VSS) - common_mode_headroom + common_mode_softness*ln(edge_share/(1 - edge_share));
        window = window*sigmoid((boundary - common)/common_mode_softness);
        current = window*pair_current*tanh(transconductance*differential/pair_current);

        // Output swing
        // The clip u/(1 + u^4)^(1/4) has the slope (1 - out^4)^(5/4), which falls to the
        // edge share where the output reaches each edge.
        low = swing_low;
        high = V(VDD, VSS) - swing_headroom;
        centre = 0.5*(low + high);
        half = 0.5*(high - low)/pow(1 - pow(edge_share, 0.8), 0.25);

        // First node, in output volts about mid-supply
        // The clamp holds it within three half-swings of the centre, where the clip's gain
        // is 45 dB down, so that an output held at a rail comes back within microseconds.
        clamp = 1e7*first_conductance*clamp_softness
            *(softplus((V(first, VSS) - centre - 3*half)/clamp_softness)
            - softplus((centre - 3*half - V(first, VSS))/clamp_softness));
        I(first, VSS) <+ -current + first_conductance*(V(first, VSS) - 0.5*V(VDD, VSS)) + clamp;
        I(first, VSS) <+ ddt(internal_capacitance*V(first, VSS));

        // Non-dominant pair, 1 + s/w2 + s^2/(w2 wz)
        output_time = 1/(2*pi*pole2);
        zero_time = 1/(2*pi*zero);
        I(pair, VSS) <+ internal_conductance*(V(pair, VSS) + V(second, VSS) - V(first, VSS));
        I(pair, VSS) <+ ddt(internal_conductance*zero_time*V(pair, VSS));
        I(second, VSS) <+ -internal_conductance*V(pair, VSS);
        I(second, VSS) <+ ddt(internal_conductance*output_time*V(second, VSS));

        // Output stage
        // It sources at most a fixed current, which sets the rising edge, and sinks
        // without a limit.
        swing = (V(second, VSS) - centre)/half;
        target = centre + half*swing/pow(1 + pow(swing*swing, 2), 0.25);
        output_current = (target - V(OUT, VSS))/output_resistance;
        if (output_current > 0) begin
            ratio = output_current/source_current;
            output_current = source_current*ratio/pow(1 + pow(ratio, 4), 0.25);
        end
        I(VDD, OUT) <+ positive_part(output_current, 1e-12);
        I(OUT, VSS) <+ positive_part(-output_current, 1e-12);

        // Bias input and supply
        // IBIAS is the gate of a diode-connected composite, and every branch copies its
        // current. The supply current fades below 0.1 V so that a supply ramp starts at zero.
        bias = bias_current*limexp((V(IBIAS, VSS) - bias_voltage)/bias_slope);
        I(IBIAS, VSS) <+ bias;
        I(VDD, VSS) <+ bias/bias_current*(supply_current - bias_current)*tanh(V(VDD, VSS)/0.1);
    end
endmodule
