// Real-number model of the voltage-to-frequency converter, with the ports of vfc.
`timescale 1ns / 1ps

module vfc_model #(
    parameter real GM   = 20.0e-6,  // transconductance, A/V
    parameter real VOS  = 0.0,      // input offset, V
    parameter real IS2  = 10.0e-6,  // clamp of IP - IN, A (2 Is)
    parameter real I0   = 10.75e-6, // charge current at IP - IN = 0, A
    parameter real GAIN = 1.0,      // charge path gain dIchg/d(IP - IN)
    parameter real C    = 2.8e-12,  // capacitance at VC1, F
    parameter real VTH  = 0.9,      // comparator threshold, V
    parameter real TD   = 10.0e-9   // comparator and latch delay, s
) (
    input  wire VDD,
    input  wire VSS,
    input  real VINP,
    input  real VINN,
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire IREF,               // bias pins, no effect in the model
    input  wire VREF,
    /* verilator lint_on UNUSEDSIGNAL */
    input  wire EN,
    output wire FOUT
);

    // CURRENTS
    function automatic real differential_current(input real vd);
        real current;
        current = GM * (vd - VOS);
        if (current > IS2) current = IS2;
        if (current < -IS2) current = -IS2;
        return current;
    endfunction

    function automatic real charge_current(input real vd);
        return I0 + GAIN * differential_current(vd);
    endfunction

    // RELAXATION
    // Each half-period charges one capacitor from 0 V to VTH, then the comparator and
    // latch take TD to swap capacitors. The charge is integrated across input changes,
    // and while the charge current is zero or below no edge is scheduled. EN low stops
    // the oscillator at once, with FOUT low and both capacitors empty.
    logic q, reached;
    real charge, current, since;

    always begin
        q = 1'b0;
        wait (EN === 1'b1 && VDD === 1'b1 && VSS === 1'b0);
        while (EN === 1'b1) begin
            charge = 0.0;
            reached = 1'b0;
            while (!reached && EN === 1'b1) begin
                current = charge_current(VINP - VINN);
                since = $realtime;
                if (current > 0.0)
                    fork
                        #((C * VTH - charge) / current * 1.0e9) reached = 1'b1;
                        @(VINP or VINN or negedge EN);
                    join_any
                else
                    @(VINP or VINN or negedge EN);
                disable fork;
                charge = charge + current * ($realtime - since) * 1.0e-9;
            end

            if (reached)
                fork
                    #(TD * 1.0e9) q = ~q;
                    @(negedge EN);
                join_any
            disable fork;
        end
    end

    assign FOUT = q;

endmodule
