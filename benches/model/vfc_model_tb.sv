// Frequency of the real-number model at fixed differential inputs, for the model bench.
`timescale 1ns / 1ps

module vfc_model_tb;

    parameter real GM   = 20.0e-6;
    parameter real VOS  = 0.0;
    parameter real IS2  = 10.0e-6;
    parameter real I0   = 10.75e-6;
    parameter real GAIN = 1.0;
    parameter real C    = 2.8e-12;
    parameter real VTH  = 0.9;
    parameter real TD   = 10.0e-9;
    parameter real RD   = 0.0;

    localparam int  PERIODS = 20;
    localparam real WAIT_NS = 1.0e6;   // an input with no edges gives 0 Hz after 1 ms

    real vinp = 0.9;
    real vinn = 0.9;
    logic en = 1'b0;
    wire fout;

    vfc_model #(
        .GM(GM), .VOS(VOS), .IS2(IS2), .I0(I0), .GAIN(GAIN), .C(C), .VTH(VTH), .TD(TD),
        .RD(RD)
    ) dut (
        .VDD(1'b1), .VSS(1'b0), .VINP(vinp), .VINN(vinn), .IREF(1'b1), .VREF(1'b1),
        .EN(en), .FOUT(fout)
    );

    // two edges after the input step are discarded, then PERIODS periods are timed
    task automatic measure(input real vd, input string name);
        real first, last;
        bit timed;
        vinp = 0.9 + vd / 2.0;
        vinn = 0.9 - vd / 2.0;
        timed = 1'b0;
        fork
            begin
                repeat (2) @(posedge fout);
                first = $realtime;
                repeat (PERIODS) @(posedge fout);
                last = $realtime;
                timed = 1'b1;
            end
            #(WAIT_NS);
        join_any
        disable fork;
        if (timed) $display("%s = %.6e", name, PERIODS / ((last - first) * 1.0e-9));
        else $display("%s = 0", name);
    endtask

    initial begin
        #100 en = 1'b1;
        measure(-0.2, "model_f_m200");
        measure(0.0, "model_f_0");
        measure(0.2, "model_f_p200");
        measure(-0.6, "model_f_m600");
        measure(0.6, "model_f_p600");
        $finish;
    end

endmodule
