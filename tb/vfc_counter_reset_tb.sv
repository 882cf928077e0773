// Reset test of the gated counter, with X on every input before reset.
`timescale 1ns / 1ps

module vfc_counter_reset_tb;

    localparam realtime PERIOD = 62.5;      // ns, 16 MHz
    localparam int WINDOW = 16000;
    localparam int RESET_CYCLES = 4;

    logic clk, rst_n, start, fout;
    wire [11:0] code;
    wire done, overflow;

    vfc_counter dut (
        .clk(clk), .rst_n(rst_n), .start(start), .fout(fout),
        .code(code), .done(done), .overflow(overflow)
    );

    // UNKNOWN OUTPUT BITS
    // A bit counts once, however often it is seen unknown after rst_n is asserted.
    logic [13:0] unknown = '0;
    bit watching = 1'b0;

    task automatic sample_outputs();
        logic [13:0] outputs;
        outputs = {code, done, overflow};
        for (int i = 0; i < 14; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    always @(negedge clk) if (watching) sample_outputs();

    // SEQUENCE
    int unknown_outputs;

    initial begin
        // every input unknown, clock stopped
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        fout = 1'bx;
        #(4 * PERIOD);

        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        sample_outputs();

        // clock starts inside reset, other inputs still unknown
        #(PERIOD / 4);
        clk = 1'b0;
        repeat (2 * RESET_CYCLES) #(PERIOD / 2) clk = ~clk;

        // release a quarter period after a rising edge
        fork
            forever #(PERIOD / 2) clk = ~clk;
            begin
                #(PERIOD / 4);
                start = 1'b0;
                fout = 1'b0;
                rst_n = 1'b1;
                repeat (8) @(posedge clk);

                // one window with a 4 MHz FOUT
                #(PERIOD / 4);
                start = 1'b1;
                @(posedge clk);
                #(PERIOD / 4);
                start = 1'b0;
                repeat (WINDOW / 4 + 2) begin
                    fout = 1'b1;
                    #(2 * PERIOD);
                    fout = 1'b0;
                    #(2 * PERIOD);
                end
                repeat (8) @(posedge clk);
                #(PERIOD / 4);
                sample_outputs();

                unknown_outputs = 0;
                for (int i = 0; i < 14; i++) unknown_outputs += int'(unknown[i]);
                $display("unknown_outputs = %0d", unknown_outputs);
                $finish;
            end
        join
    end

endmodule
