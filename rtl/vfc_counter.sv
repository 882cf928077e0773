// Gated counter that turns the converter's FOUT into a 12-bit code over a 1 ms window.
`timescale 1ns / 1ps

module vfc_counter #(
    parameter int WINDOW = 16000    // clock cycles, 1 ms at 16 MHz
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fout,
    output logic [11:0] code,
    output logic        done,
    output logic        overflow
);

    localparam int COUNT_MAX = 4095;

    // SYNCHRONISER AND EDGE DETECT
    // fout is asynchronous to clk; the first stage may go metastable and only the second
    // stage's output is used
    logic fout_meta, fout_sync, fout_last;
    logic rising;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fout_meta <= 1'b0;
            fout_sync <= 1'b0;
            fout_last <= 1'b0;
        end else begin
            fout_meta <= fout;
            fout_sync <= fout_meta;
            fout_last <= fout_sync;
        end

    assign rising = fout_sync && !fout_last;

    // WINDOW
    logic        counting;
    logic [13:0] cycle;
    logic [11:0] count, count_next;
    logic        saturated, saturated_next;
    logic        last_cycle;

    assign last_cycle = counting && cycle == 14'(WINDOW - 1);

    always_comb begin
        count_next     = count;
        saturated_next = saturated;
        if (rising) begin
            if (count == 12'(COUNT_MAX)) saturated_next = 1'b1;
            else count_next = count + 12'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counting  <= 1'b0;
            cycle     <= '0;
            count     <= '0;
            saturated <= 1'b0;
        end else if (!counting) begin
            if (start) begin
                counting  <= 1'b1;
                cycle     <= '0;
                count     <= '0;
                saturated <= 1'b0;
            end
        end else begin
            cycle     <= cycle + 14'd1;
            count     <= count_next;
            saturated <= saturated_next;
            if (last_cycle) counting <= 1'b0;
        end

    // RESULT
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code     <= '0;
            done     <= 1'b0;
            overflow <= 1'b0;
        end else begin
            done <= last_cycle;
            if (last_cycle) begin
                code     <= count_next;
                overflow <= saturated_next;
            end
        end

endmodule
