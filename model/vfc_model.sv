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
    parameter real TD   = 10.0e-9,  // comparator and latch delay, s
    parameter real RD   = 0.0       // resistor in series with each capacitor, Ohm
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
    // Each half-period charges one capacitor from empty until the charge over C plus the
    // drop Ichg RD across its series resistor reaches VTH, then the comparator and latch
    // take TD to swap capacitors. The charge is integrated across input changes, and
    // while the charge current is zero or below no edge is scheduled and the capacitor
    // holds. EN low stops the oscillator at once, with FOUT low and both capacitors empty.
    logic q;
    logic alarm;                    // the latest timer has run out
    realtime due;                   // when the latest timer runs out, in ns
    real charge, current, since;

    // A timer left behind by an input change still runs out, but at a time other than due,
    // so it is ignored. The times are compared to the 1 ps precision. A charge a hair below
    // its target gives a zero delay, and so does a target already passed, which a rising
    // input can cause through the drop across RD.
    /* verilator lint_off ZERODLY */
    task automatic arm(input real delay_ns);
        if (delay_ns < 0.0) delay_ns = 0.0;
        alarm = 1'b0;
        due = $realtime + delay_ns;
        fork
            begin
                #(delay_ns);
                if ($realtime > due - 0.001 && $realtime < due + 0.001) alarm = 1'b1;
            end
        join_none
    endtask
    /* verilator lint_on ZERODLY */

    always begin
        q = 1'b0;
        wait (EN === 1'b1 && VDD === 1'b1 && VSS === 1'b0);
        while (EN === 1'b1) begin
            charge = 0.0;
            alarm = 1'b0;
            while (!alarm && EN === 1'b1) begin
                current = charge_current(VINP - VINN);
                since = $realtime;
                if (current > 0.0) begin
                    arm((C * (VTH - current * RD) - charge) / current * 1.0e9);
                    @(VINP or VINN or negedge EN or posedge alarm);
                end else begin
                    due = -1.0;
                    @(VINP or VINN or negedge EN);
                end
                if (!alarm) charge = charge + current * ($realtime - since) * 1.0e-9;
                if (charge < 0.0) charge = 0.0;
            end

            if (alarm) begin
                arm(TD * 1.0e9);
                @(negedge EN or posedge alarm);
                if (EN === 1'b1) q = ~q;
            end
        end
        due = -1.0;
    end

    assign FOUT = q;

endmodule
